# ==============================================================================
#  solver_study.py    bench figures before and after KLU and seeds
# ==============================================================================

# Run from the repository root after 'signoff extract signoff/tsense_n.toml':
#
#   export PDK_ROOT=/opt/pdk PDK=sky130A
#   .venv/bin/python benchmarks/solver_study.py
#
# Three runs go side by side, so a time holds the load of the other two.

import argparse
import hashlib
import json
import math
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lirtas import ROOT, InputError  # noqa: E402
from lirtas.runtimes import gmin_steps  # noqa: E402
from lirtas.spice import PROCESSES, SimulationError, library, options, run_bench  # noqa: E402

BASE    = "26b9fa4"
BLOCK   = "tsense_n"
BENCHES = ("tempsweep", "tempsweep_wide", "supply", "current",
           "startup", "startup_zero", "startup_slow", "search_feasible")
STARTUP = ("startup", "startup_zero", "startup_slow")
WORKERS = 3
SAMPLE  = 11

NOMINAL_POINT = (27, 3.3)
STARTUP_POINT = (-20, 3.0)   # the slowest start-up point of sign-off

# search_feasible reads device parameters by schematic instance names
SCHEMATIC_ONLY = ("search_feasible",)

# ------------------------------------------------------------------------------
#  Bounds on |after - before|, fixed before the first run
# ------------------------------------------------------------------------------

BOUNDS = {
    "inl_c":      1e-4,    # C
    "shift_c":    1e-4,    # C
    "slope_mv_c": 1e-4,    # mV/C
    "settle_us":  0.2,     # us
    "idd_ua":     1e-4,    # uA
    "idd_min_ua": 1e-4,    # uA
    "idd_min_na": 0.1,     # nA
    "shift_mv":   1e-4,    # mV
    "out_min_v":  1e-4,    # V
    "noise_uv":   0.01,    # uV
    "on_state":   0.0,
}
ROOM_BOUND  = 1e-4   # V, every room_*
NOISE_LIMIT = 0.1    # uV, the after run

# ------------------------------------------------------------------------------
#  Worst corner of each bench: figure, and +1 where larger is worse
# ------------------------------------------------------------------------------

WORST = {
    "tempsweep":       ("inl_c", 1),
    "tempsweep_wide":  ("inl_c", 1),
    "supply":          ("shift_c", 1),
    "current":         ("idd_ua", 1),
    "startup":         ("settle_us", 1),
    "startup_zero":    ("settle_us", 1),
    "startup_slow":    ("settle_us", 1),
    "search_feasible": ("room_m1", -1),
}


@dataclass
class Comparison:
    figure: str
    before: float | None
    after: float | None
    difference: float | None
    bound: float | None
    passed: bool


@dataclass
class Run:
    setting: str
    bench: str
    netlist: str
    corner: str
    sample: int | None
    figures: dict = field(default_factory=dict)
    seconds: float = 0.0
    gmin: int | None = None                    # None: no log written
    error: str | None = None


def bound(figure):
    if figure.startswith("room_"):
        return ROOM_BOUND
    return BOUNDS.get(figure)


def compare(before, after):
    """One row per figure of {name: [numbers]} of the two settings."""
    names = list(before) + [name for name in after if name not in before]
    rows = []
    for name in names:
        old, new, limit = before.get(name), after.get(name), bound(name)
        if old is None or new is None or limit is None or len(old) != len(new):
            rows.append(Comparison(name, old[0] if old else None, new[0] if new else None, None, limit, False))
            continue
        for first, second in zip(old, new):
            difference = second - first
            passed = abs(difference) <= limit
            if name == "noise_uv":
                passed = passed and second <= NOISE_LIMIT
            rows.append(Comparison(name, first, second, difference, limit, passed))
    return rows


def worst_corner(bench, screened):
    """The corner whose figure is worst; a corner without the figure counts as worst."""
    figure, sense = WORST[bench]

    def badness(corner):
        found = screened[corner].figures.get(figure)
        if not found or math.isnan(found[0]) or screened[corner].figures.get("on_state", [1.0]) != [1.0]:
            return math.inf
        return sense * found[0]

    return max(PROCESSES, key=badness)


# ------------------------------------------------------------------------------
#  Decks and settings
# ------------------------------------------------------------------------------

def git_show(name):
    done = subprocess.run(["git", "-C", str(ROOT), "show", f"{BASE}:{name}"], capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"solver_study: git show {BASE}:{name} failed: {done.stderr.strip()}")
    return done.stdout


def wider_step(text):
    """The deck with the largest step of its transient setting doubled."""
    lines = text.split("\n")
    found = [i for i, line in enumerate(lines) if line.split()[:3] == ["set", "transient", "="]]
    if len(found) != 1:
        sys.exit(f"solver_study: {len(found)} 'set transient' lines where one was expected")
    head, _, setting = lines[found[0]].partition("=")
    words = setting.strip().strip('"').split()
    step = words[3]
    number = step.rstrip("abcdefghijklmnopqrstuvwxyz")
    words[3] = f"{2 * float(number):g}{step[len(number):]}"
    lines[found[0]] = f'{head}= "{" ".join(words)}"'
    return "\n".join(lines)


def write_decks(out):
    """Deck path of every setting and bench; the stem stays the bench name."""
    decks = {"after": {}, "screen": {}, "before": {}, "wide_step": {}}
    for bench in BENCHES:
        current = ROOT / "benches" / BLOCK / f"{bench}.sp"
        decks["after"][bench] = decks["screen"][bench] = current
        for setting, text in (("before", git_show(f"benches/{BLOCK}/{bench}.sp")),
                              ("wide_step", wider_step(current.read_text()) if bench in STARTUP else None)):
            if text is None:
                continue
            path = out / "decks" / setting / f"{bench}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            decks[setting][bench] = path
    return decks


def option_lines():
    old = tomllib.loads(git_show("signoff/spice.toml"))["spice"]["options"]
    new = options()
    return {"before": old, "after": new, "screen": new, "wide_step": new}


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def execute(run, decks, lines, netlists, out):
    temp, vdd = STARTUP_POINT if run.bench in STARTUP else NOMINAL_POINT
    name = run.corner + (f"_mm{run.sample}" if run.sample else "")
    folder = out / "runs" / run.setting / run.netlist / run.bench / name
    shutil.rmtree(folder, ignore_errors=True)

    start = time.perf_counter()
    try:
        run.figures = run_bench(decks[run.setting][run.bench], netlists[run.netlist], run.corner, temp, vdd,
                                seed=run.sample, folder=folder, option_line=lines[run.setting])
    except SimulationError as failure:
        run.error = str(failure)
    run.seconds = time.perf_counter() - start

    log = folder / "run.log"
    run.gmin = gmin_steps(log.read_text(errors="replace")) if log.is_file() else None
    print(f"  {run.setting:9s} {run.netlist:10s} {run.bench:15s} {name:8s} {run.seconds:7.1f} s"
          f"{'  ' + run.error if run.error else ''}", file=sys.stderr, flush=True)
    return run


def run_all(runs, decks, lines, netlists, out):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda run: execute(run, decks, lines, netlists, out), runs))


def cases(bench, netlists):
    return [(bench, netlist) for netlist in netlists if not (netlist != "schematic" and bench in SCHEMATIC_ONLY)]


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def shown(value, form=".6g"):
    if value is None:
        return "none"
    return format(value, form)


def sample_name(sample):
    return "-" if sample is None else str(sample)


def print_worst(worst, screened):
    print("worst corner of each bench, after setting, nominal")
    print(f"{'bench':16s} {'netlist':10s} {'figure':10s} " + " ".join(f"{c:>10s}" for c in PROCESSES) + "  worst")
    for (bench, netlist), corner in worst.items():
        figure = WORST[bench][0]
        cells = []
        for process in PROCESSES:
            run = screened[bench, netlist][process]
            found = run.figures.get(figure)
            cells.append("failed" if run.error else shown(found[0] if found else None))
        print(f"{bench:16s} {netlist:10s} {figure:10s} " + " ".join(f"{c:>10s}" for c in cells) + f"  {corner}")
    print()


def print_comparisons(pairs):
    print("figures, before and after")
    print(f"{'bench':16s} {'netlist':10s} {'corner':6s} {'sample':6s} {'figure':11s} "
          f"{'before':>12s} {'after':>12s} {'difference':>11s} {'bound':>7s}  pass")
    rows = []
    for before, after in pairs:
        found = compare(before.figures, after.figures)
        if before.error or after.error:
            found = [Comparison("run", None, None, None, None, False)] + found
        for row in found:
            rows.append((before, row))
            print(f"{before.bench:16s} {before.netlist:10s} {before.corner:6s} {sample_name(before.sample):6s} "
                  f"{row.figure:11s} {shown(row.before):>12s} {shown(row.after):>12s} "
                  f"{shown(row.difference, '.3g'):>11s} {shown(row.bound, 'g'):>7s}  {'yes' if row.passed else 'NO'}")
    print()
    for run in [run for pair in pairs for run in pair if run.error]:
        print(f"failed run: {run.setting} {run.bench} {run.netlist} {run.corner} "
              f"{sample_name(run.sample)}: {run.error}")
    return rows


def print_times(pairs):
    print("time and gmin steppings per run; ratio is before over after")
    print(f"{'bench':16s} {'netlist':10s} {'corner':6s} {'sample':6s} "
          f"{'before s':>9s} {'after s':>9s} {'ratio':>6s} {'gmin before':>12s} {'gmin after':>11s}")
    for before, after in pairs:
        print(f"{before.bench:16s} {before.netlist:10s} {before.corner:6s} {sample_name(before.sample):6s} "
              f"{before.seconds:9.2f} {after.seconds:9.2f} {before.seconds / after.seconds:6.2f} "
              f"{shown(before.gmin, 'd'):>12s} {shown(after.gmin, 'd'):>11s}")
    print()

    print("time per bench, summed over its runs")
    print(f"{'bench':16s} {'netlist':10s} {'runs':>4s} {'before s':>9s} {'after s':>9s} {'ratio':>6s}")
    totals = {}
    for before, after in pairs:
        total = totals.setdefault((before.bench, before.netlist), [0, 0.0, 0.0])
        total[0] += 1
        total[1] += before.seconds
        total[2] += after.seconds
    for (bench, netlist), (count, old, new) in totals.items():
        print(f"{bench:16s} {netlist:10s} {count:4d} {old:9.2f} {new:9.2f} {old / new:6.2f}")
    print()


def print_wider(pairs):
    print("information only: start-up with the largest tran step doubled, worst corner")
    print(f"{'bench':16s} {'netlist':10s} {'corner':6s} {'settle_us':>10s} {'doubled':>10s} "
          f"{'difference':>11s} {'after s':>9s} {'doubled s':>10s}")
    for after, wide in pairs:
        old, new = after.figures.get("settle_us"), wide.figures.get("settle_us")
        difference = new[0] - old[0] if old and new else None
        print(f"{after.bench:16s} {after.netlist:10s} {after.corner:6s} {shown(old[0] if old else None):>10s} "
              f"{shown(new[0] if new else None):>10s} {shown(difference, '.3g'):>11s} "
              f"{after.seconds:9.2f} {wide.seconds:10.2f}")
    print()


# ------------------------------------------------------------------------------
#  Study
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def main():
    parser = argparse.ArgumentParser(description="bench figures of block A before and after KLU and the dc seeds")
    parser.add_argument("--schematic", default=str(ROOT / "blocks" / BLOCK / f"{BLOCK}.spice"))
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / f"{BLOCK}.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "solver_study"), help="run folders and results.json")
    args = parser.parse_args()

    netlists = {"schematic": Path(args.schematic), "extraction": Path(args.extracted)}
    for path in netlists.values():
        if not path.is_file():
            sys.exit(f"solver_study: {path}: no such netlist")
    try:
        library()
        lines = option_lines()
    except InputError as error:
        sys.exit(f"solver_study: {error}")
    out = Path(args.out)
    decks = write_decks(out)
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)

    print(f"base {BASE}, head {head.stdout.strip()}, {time.strftime('%Y-%m-%d %H:%M %Z')}")
    print(f"before options: {lines['before']}")
    print(f"after options:  {lines['after']}")
    for name, path in netlists.items():
        print(f"{name:10s} {path} sha256 {digest(path)}")
    print()

    # screen of the five corners
    screen = [Run("screen", bench, netlist, corner, None)
              for name in BENCHES for bench, netlist in cases(name, netlists) for corner in PROCESSES]
    screened = {}
    for run in run_all(screen, decks, lines, netlists, out):
        screened.setdefault((run.bench, run.netlist), {})[run.corner] = run
    worst = {key: worst_corner(key[0], corners) for key, corners in screened.items()}

    # before and after side by side, then the doubled step
    points = []
    for (bench, netlist), corner in worst.items():
        points += [(bench, netlist, "tt", None)] + ([(bench, netlist, corner, None)] if corner != "tt" else [])
        points.append((bench, netlist, corner, SAMPLE))
    runs = [Run(setting, *point) for point in points for setting in ("before", "after")]
    runs += [Run("wide_step", bench, netlist, corner, None)
             for (bench, netlist), corner in worst.items() if bench in STARTUP]
    done = run_all(runs, decks, lines, netlists, out)
    found = {(run.setting, run.bench, run.netlist, run.corner, run.sample): run for run in done}
    pairs = [(found["before", *point], found["after", *point]) for point in points]
    wider = [(found["after", bench, netlist, corner, None], found["wide_step", bench, netlist, corner, None])
             for (bench, netlist), corner in worst.items() if bench in STARTUP]

    (out / "results.json").write_text(json.dumps({
        "options": lines,
        "netlists": {name: {"path": str(path), "sha256": digest(path)} for name, path in netlists.items()},
        "worst": {f"{bench}/{netlist}": corner for (bench, netlist), corner in worst.items()},
        "runs": [asdict(run) for run in screen + done],
    }, indent=1))

    print_worst(worst, screened)
    rows = print_comparisons(pairs)
    print_times(pairs)
    print_wider(wider)

    failed = [row for _, row in rows if not row.passed]
    print(f"solver_study: {len(rows) - len(failed)} of {len(rows)} comparisons within their bounds")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
