# ==============================================================================
#  crossings.py    range-crossing runs read and tabled
# ==============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import InputError

# build/crossings/BLOCK/BENCH_CORNER_TEMP_VDD.txt
NAME    = re.compile(r"^(?P<bench>[a-z_]+?)_(?P<corner>tt|ss|ff|sf|fs)_(?P<temp>-?[0-9.]+)_(?P<vdd>[0-9.]+)$")
FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) temp=(?P<temp>-?[0-9.]+) vdd=(?P<vdd>[0-9.]+): (?P<values>.+)$")
ROW     = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed): (?P<value>\S+) .* at (?P<corner>\w+) "
                     r"temp=(?P<temp>-?[0-9.]+) vdd=(?P<vdd>[0-9.]+)$")
CLOSING = "Not a sign-off."


@dataclass
class Run:
    """One crossing run of one bench: its printed figures and row verdicts."""
    bench: str
    corner: str
    temp: float
    vdd: float
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)      # row name: (verdict, value)

    @property
    def missed(self):
        return sorted(row for row, (verdict, _) in self.rows.items() if verdict == "missed")

    @property
    def on(self):
        return self.figures.get("on_state") == 1


def read(path, missed=False):
    """The run of one case file; every line must parse, the bench's figure line and
    the closing line must be there, and with missed (signoff sim exited 1) at least
    one row must say missed."""
    path = Path(path)
    match = NAME.match(path.name.removesuffix(".part").removesuffix(".txt"))
    if not match:
        raise InputError(f"{path}: not a crossing file name BENCH_CORNER_TEMP_VDD.txt")
    run = Run(match["bench"], match["corner"], float(match["temp"]), float(match["vdd"]))
    if not path.is_file():
        raise InputError(f"{path}: no such run file")
    closed = False
    for number, line in enumerate(path.read_text().split("\n"), 1):
        where = f"{path}, line {number}"
        if not line.strip():
            continue
        if closed:
            raise InputError(f"{where}: a line after the closing line")
        if line.startswith(CLOSING):
            closed = True
        elif found := ROW.match(line):
            condition(run, found, where)
            try:
                value = float(found["value"])
            except ValueError:
                raise InputError(f"{where}: row {found['row']} has no number") from None
            run.rows[found["row"]] = (found["verdict"], value)
        elif found := FIGURES.match(line):
            condition(run, found, where)
            if found["bench"] != run.bench:
                raise InputError(f"{where}: bench {found['bench']}, not {run.bench} of the file name")
            run.figures = figures(found["values"], where)
        else:
            raise InputError(f"{where}: not a line of signoff sim: {line!r}")
    if not run.figures or "on_state" not in run.figures:
        raise InputError(f"{path}: no figure line of {run.bench} with its on_state; the run stopped partway")
    if not closed:
        raise InputError(f"{path}: no closing line; the run stopped partway")
    if missed and not run.missed:
        raise InputError(f"{path}: signoff sim failed and no row says missed")
    return run


def condition(run, found, where):
    if (found["corner"], float(found["temp"]), float(found["vdd"])) != (run.corner, run.temp, run.vdd):
        raise InputError(f"{where}: {found['corner']}, {found['temp']} C, {found['vdd']} V is not the case "
                         f"of the file name ({run.corner}, {run.temp:g} C, {run.vdd:g} V)")


def figures(text, where):
    found = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise InputError(f"{where}: figure {item!r} is not name=number") from None
        if not math.isfinite(found[name]):
            raise InputError(f"{where}: figure {name} is {value}")
    return found


def table(folder, benches=("current", "startup")):
    """The crossings of one block as a table of doc/crossings.rst: one line a case,
    current and settling, the on state of both benches and the rows missed."""
    folder = Path(folder)
    cases = {}
    for path in sorted(folder.glob("*.txt")):
        run = read(path)
        cases.setdefault((run.corner, run.temp, run.vdd), {})[run.bench] = run
    if not cases:
        raise InputError(f"{folder}: no crossing runs")
    order = {corner: k for k, corner in enumerate(("tt", "ss", "ff", "sf", "fs"))}
    rule = "=====  ========  =======  ==========  ============  ============  ==========  " + "=" * 28
    lines = [rule, "case   corner    T (C)    VDD (V)     idd (uA)      settle (us)   on state    rows missed", rule]
    for number, key in enumerate(sorted(cases, key=lambda key: (order[key[0]], key[1], key[2])), 1):
        runs = cases[key]
        absent = [bench for bench in benches if bench not in runs]
        if absent:
            raise InputError(f"{folder}: no {', '.join(absent)} run at {key[0]}, {key[1]:g} C, {key[2]:g} V")
        current, startup = runs["current"], runs["startup"]
        idd = f"{current.figures['idd_ua']:.3f}" if current.on else "-"
        settle = f"{startup.figures['settle_us']:.1f}" if startup.on else "-"
        state = "on" if current.on and startup.on else "OFF"
        missed = ", ".join(sorted(set(current.missed + startup.missed))) or "none"
        lines.append(f"{number:<6d} {key[0]:9s} {key[1]:<8g} {key[2]:<11.1f} {idd:13s} {settle:13s} {state:11s} {missed}")
    return "\n".join(lines + [rule])
