# ==============================================================================
#  sizer.py    lirtas size: the search on a block's start point
# ==============================================================================

import json
import math
import re
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, InputError
from .objective import CURRENT_UA, FLOOR_NA, INL_TOOL, INL_TT, OUT_FLOOR, Evaluator, scored
from .oppoint import netlisted
from .search import BUDGET, Coordinate, Outcome, search
from .sizes import parse
from .topology import on_grid

# Widest unit of the mirror and cascodes: at 10 um the middle of block A's
# PMOS row lies more than 15 um of diffusion from its tap (LU.3), and block
# B's NMOS row takes the same floor plan.
MIRROR_W_MAX = 8.0       # um


def parameter(key, device):
    """Session parameter of one size of a device: parameter("w", "M4C") is w_m4c."""
    return f"{key}_{device.lower()}"


def coordinates(block, devices):
    """W2, W3, then the mirror's sizes (M4 count, mirror unit, cascode unit, bias diode), then L2 and L3."""
    roles = block.devices
    m2, m3, m4, m4c, diode = (devices[name] for name in (roles.m2, roles.m3, roles.m4, roles.m4c, roles.bias_diode))
    return [Coordinate(parameter("w", m2.name), m2.w, low=0.42, high=20.0),
            Coordinate(parameter("w", m3.name), m3.w, low=0.42, high=20.0),
            Coordinate("a", m4.fingers, grid=1, low=1, high=8, whole=True),
            Coordinate(parameter("w", m4.name), m4.w, low=0.84, high=MIRROR_W_MAX),
            Coordinate(parameter("w", m4c.name), m4c.w, low=0.84, high=MIRROR_W_MAX),
            Coordinate(parameter("w", diode.name), diode.w, low=0.42, high=10.0),
            Coordinate(parameter("l", m2.name), m2.l, low=0.5, high=20.0),
            Coordinate(parameter("l", m3.name), m3.l, low=0.5, high=20.0)]


def table_text(block, start_text, point):
    """The start table with the point's sizes put in."""
    text = start_text
    roles = block.devices
    m2, m3, m4, m5, m4c, m5c = roles.m2, roles.m3, roles.m4, roles.m5, roles.m4c, roles.m5c
    changes = {(m2, "w"): point[parameter("w", m2)], (m3, "w"): point[parameter("w", m3)],
               (m2, "l"): point[parameter("l", m2)], (m3, "l"): point[parameter("l", m3)],
               (m4, "w"): point[parameter("w", m4)], (m5, "w"): point[parameter("w", m4)],
               (m4, "fingers"): point["a"], (m4c, "fingers"): point["a"]}
    diode = roles.bias_diode
    for name, devices in ((parameter("w", m4c), (m4c, m5c)), (parameter("w", diode), (diode,))):
        if name in point:
            changes.update({(device, "w"): point[name] for device in devices})
    if "units" in point:
        changes[(roles.m1, "series")] = point["units"]
    for (device, key), value in changes.items():
        pattern = rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?{key} *= *)[^\n]*"
        value = int(value) if key in ("fingers", "series") else on_grid(value)
        text, count = re.subn(pattern, lambda m: m.group(1) + str(value), text, count=1)
        if not count:
            raise InputError(f"the size table has no device.{device}.{key}")
    return text


def evaluator(block, folder, workers=5, cache=None, text=None, inl_tt=INL_TT):
    """(Evaluator, devices, table text) of a table text, the block's start table by
    default, with its sessions under folder; INL at tt is scored against inl_tt."""
    start_text = block.start.read_text() if text is None else text
    devices = parse(start_text, str(block.start) if text is None else "table", block)
    roles = block.devices
    m1, m2, m3, m4 = (devices[name] for name in (roles.m1, roles.m2, roles.m3, roles.m4))
    # each run's shifts follow its own sizes of M1 and M3
    mismatch = {m1.name: (m1.type, m1.series), m3.name: (m3.type, m3.series)}
    written = {}
    Path(folder).mkdir(parents=True, exist_ok=True)

    def netlists(fingers):
        if fingers not in written:
            point = {parameter("w", m2.name): m2.w, parameter("w", m3.name): m3.w, parameter("l", m2.name): m2.l,
                     parameter("l", m3.name): m3.l, parameter("w", m4.name): m4.w, "a": fingers[0]}
            path = Path(folder) / f"table_a{fingers[0]}.toml"
            path.write_text(table_text(block, start_text, point))
            written[fingers] = netlisted(block, path)
        return written[fingers]

    return (Evaluator(block, mismatch, netlists, Path(folder) / "sessions", workers, cache, inl_tt,
                      rank=ranked(block)),
            devices, start_text)


def ranked(block):
    """The search's working set from the search_feasible runs of a full evaluation:
    the run of least margin of each budget, as the solve takes it, least first."""
    names = room_names(block)

    def rank(results):
        per_run = {job: run_margins(job, figures, names) for job, figures in results.items()}
        return sorted(working_set(per_run), key=lambda job: (min(per_run[job].values()), str(job)))

    return rank


def with_input(block, point, fingers):
    """A search point with the mirror input's sizes, which follow the output's."""
    out, inp, out_c, inp_c = block.mirror
    follow = {parameter("w", inp): point[parameter("w", out)], parameter("w", inp_c): point[parameter("w", out_c)]}
    return dict(point, **follow, b=fingers)


def point_of(block, devices, **changes):
    """The search point of the start table, with changes: size names as in the sessions."""
    point = {c.name: c.value for c in coordinates(block, devices)}
    point.update(changes)
    return with_input(block, point, devices[block.mirror.input].fingers)


@dataclass
class Sizing:
    """What 'lirtas size' found, for the table and the log."""
    start: dict
    engine: dict
    solutions: list
    records: list
    result: object
    restored: object = None
    screens: list = field(default_factory=list)
    seconds: float = 0.0
    solve_seconds: float = 0.0
    runs: int = 0
    retries: int = 0
    inl_tt: float = INL_TT
    table: str = ""
    engine_table: str = ""

    @property
    def feasible(self):
        return self.result is not None and math.isfinite(self.result.objective)

    @property
    def solve_evaluations(self):
        return len(self.screens) + sum(solution.evaluations for solution in self.solutions)


class EngineMissed(Exception):
    """The engine's check at the start table missed: the solve would steer by it."""


def engine_gate(block, log=print):
    """The engine's check at the start table, tt, 27 C, 3.3 V, before the solve;
    raises EngineMissed naming each figure that misses."""
    from .engine import check_line, checked
    _, rows, _ = checked(block, block.start)
    for row in rows:
        log(f"engine check at the start table: {check_line(row)}")
    missed = [row for row in rows if not row.passed]
    if missed:
        raise EngineMissed(
            "the engine's check at the start table (tt, 27 C, 3.3 V) missed "
            + "; ".join(" ".join(check_line(row).split()) for row in missed)
            + ". The solve would steer by this engine, so nothing is sized or written; "
              "--no-engine sizes without the engine point")


def size(block, budget=BUDGET, workers=5, log=print, cache=None, from_engine=True, solve_budget=None):
    """The searched point of a block, as a Sizing; its result is None where no feasible
    point was found. A cache serves bench runs of decks already run. The search starts
    from the engine point within the budgets, once the engine's check at the start
    table has passed (EngineMissed where it misses); without it (from_engine false),
    or where no pair is accepted, from the start point."""
    started = time.monotonic()
    if from_engine:
        engine_gate(block, log)
    folder = tempfile.TemporaryDirectory(prefix="lirtas-size-")
    inl_tt = inl_target(block)
    solutions, screens, best, text = [], [], None, block.start.read_text()
    if from_engine:
        best, solutions, text, screens = solve_pairs(block, text, workers, solve_budget or SOLVE_BUDGET,
                                                     Path(folder.name) / "solve", cache, log, inl_tt)
    solve_seconds = time.monotonic() - started
    evaluator_, devices, start_text = evaluator(block, Path(folder.name) / "search", workers, cache, text, inl_tt)
    b = devices[block.mirror.input].fingers
    records = []

    done = {}

    def evaluate(point, bound=math.inf, phase="search"):
        key = tuple(sorted(point.items()))
        # a point measured in full is not run again
        if key in done:
            records.append((phase, dict(point), done[key], True))
            return done[key]
        outcome = evaluator_.outcome(with_input(block, point, b), bound)
        if not outcome.reason.startswith("no gain"):
            done[key] = outcome
        records.append((phase, dict(point), outcome, False))
        log(f"{len(records):4d} {phase:8s} {time.monotonic() - started:7.1f} s  "
            + "  ".join(f"{name} {value:g}" for name, value in point.items())
            + (f"  {describe(outcome)}"))
        return outcome

    def violation(point):
        outcome = evaluate(point, phase="restore")
        return Outcome(0.0 if outcome.feasible else outcome.violation, True, outcome.reason)

    steps = coordinates(block, devices)
    try:
        first_point = {c.name: c.value for c in steps}
        first = evaluate(first_point, phase="engine" if best else "start")
        sizing = Sizing(point_of(block, parse(block.start.read_text(), str(block.start), block)),
                        first_point if best else None, solutions, records, None,
                        screens=screens, solve_seconds=solve_seconds, inl_tt=inl_tt)
        # An infeasible first point is moved to the nearest feasible point, with the
        # headroom missing as the objective, so that the search proper starts feasible.
        if not first.feasible:
            log(f"{'engine' if best else 'start'} point infeasible ({first.reason}); restoring feasibility")
            sizing.restored = search(violation, steps, budget=budget - len(records), target=0.0)
            for coordinate in steps:
                coordinate.step, coordinate.direction = 0.2, 1
        if first.feasible or sizing.restored.objective == 0:
            sizing.result = search(lambda point, bound: evaluate(point, bound), steps,
                                   budget=budget - len(records), bounded=True)
    finally:
        evaluator_.close()
        folder.cleanup()
    sizing.seconds = time.monotonic() - started
    sizing.runs = sum(outcome.runs for _, _, outcome, repeat in records if not repeat)
    sizing.retries = evaluator_.retries
    if best is not None:
        sizing.engine_table = generated(block, start_text, "engine.toml", f"engine point, pair {best.label}")
    if sizing.feasible:
        sizing.table = generated(block, table_text(block, start_text, sizing.result.point), "sizes.toml",
                                 "searched sizes")
    return sizing


def generated(block, text, name, about):
    """A table written from start.toml: a first line that says so, and its own banner."""
    banner = re.compile(r"^#  start\.toml .*$", re.M)
    if not banner.search(text):
        raise InputError("start.toml: no banner line to replace")
    text = banner.sub(f"#  {name}    block {block.name}, {about}", text, count=1)
    return f"# {name}: generated by 'lirtas size {block.name}' from start.toml; do not edit\n" + text


def describe(outcome):
    if not outcome.feasible:
        return f"infeasible: {outcome.reason}"
    if outcome.reason:
        return outcome.reason
    return f"objective {outcome.objective:.4f}"


def log_text(block, sizing):
    """The search log as a short report: the solve of each pair, every evaluation of
    the search, and the count of each pass."""
    lines = [f"# search.txt: generated by 'lirtas size {block.name}'; do not edit", "",
             f"INL at tt scored against {sizing.inl_tt:.4f} C: inl_tt_tool {INL_TOOL:g} C less the guard band "
             f"of blocks/{block.name}/guard.toml", ""]
    if not sizing.solutions and sizing.engine is None:
        lines[0] = f"# search.txt: generated by 'lirtas size {block.name} --no-engine'; do not edit"
        lines += ["Engine point: not run; the search starts from the start point"]
    else:
        if sizing.screens:
            lines += ["Other pairs at the start sizes: supply current at tt, 27 C and predicted INL, "
                      "in the order solved", ""]
            lines += [f"  pair {one.label}: {one.current_ua:.3f} uA, predicted {one.predicted:.4f} C"
                      + (f"; {one.reason}" if one.reason else "")
                      for one in sorted(sizing.screens, key=lambda one: one.order)] + [""]
        else:
            lines += ["Pairs: the start table's alone, none screened", ""]
        lines += ["Engine point: least INL predicted at tt within the budgets, one solve a pair", ""]
        for solution in sizing.solutions:
            verdict = "accepted" if solution.accepted else (
                f"dropped: {solution.message}" if not solution.success else f"dropped: {solution.reason}")
            lines.append(f"  pair {solution.label}: predicted {solution.predicted:.4f} C, {solution.evaluations} "
                         f"evaluations, active {', '.join(solution.active) or 'none'}; {verdict}")
            lines.append("    " + "  ".join(f"{k} {v:g}" for k, v in solution.sizes.items()))
        lines.append("")
        chosen = min((s for s in sizing.solutions if s.accepted), key=lambda s: s.predicted, default=None)
        lines.append(f"Engine point: pair {chosen.label}, predicted {chosen.predicted:.4f} C" if chosen else
                     "Engine point: no pair accepted; the search restores feasibility from the start point")
    lines += ["", "Evaluations: number, phase, pass, coordinate, value, mark ('*' taken, "
              "'=' measured before, not run again), bench runs, outcome", ""]
    logs = {"restore": list(sizing.restored.log) if sizing.restored else [],
            "search": list(sizing.result.log) if sizing.result else []}
    per_pass = {}
    for number, (phase, point, outcome, repeat) in enumerate(sizing.records, 1):
        record = logs[phase].pop(0) if phase in logs and logs[phase] else None
        coordinate = record.coordinate if record else phase
        mark = "*" if record and record.accepted else (" " if record else "*")
        step = f"{point[coordinate]:g}" if coordinate in point else "-"
        pass_number = record.pass_number if record else 0
        if phase == "search" and not repeat:
            per_pass[pass_number] = per_pass.get(pass_number, 0) + 1
        runs = "-" if repeat else str(outcome.runs)
        lines.append(f"  {number:4d} {phase:8s} {pass_number:2d}  {coordinate:6s} {step:>7s} "
                     f"{'=' if repeat else mark} {runs:>3s}  {describe(outcome)}")
    lines += ["", "Evaluations of the search per pass (pass 0 is its start point)", ""]
    lines += [f"  pass {k:2d}  {count:4d}" for k, count in sorted(per_pass.items())]
    stopped = sizing.result.stopped if sizing.result else (sizing.restored.stopped if sizing.restored else "")
    lines += ["", f"Stopped: {stopped}",
              f"Evaluations: {sum(1 for *_, repeat in sizing.records if not repeat)} "
              f"(engine evaluations {sizing.solve_evaluations}), bench runs {sizing.runs}", ""]
    if sizing.feasible:
        lines.append("Searched point: " + "  ".join(f"{k} {v:g}" for k, v in sizing.result.point.items())
                     + f"  objective {sizing.result.objective:.4f}")
        figures = searched_figures(sizing)
        if figures:
            lines.append("Figures on the schematic: " + "  ".join(f"{k} {v:.4f} C" for k, v in figures.items())
                         + f"  objective with inl_tt over {INL_TT:g} C {scored(figures):.4f}")
    else:
        lines.append("No feasible point found.")
    return "\n".join(lines) + "\n"


def searched_figures(sizing):
    """INL at tt, worst INL and worst supply shift of the searched point, where measured in full."""
    wanted = tuple(sorted(sizing.result.point.items()))
    for _, point, outcome, _ in sizing.records:
        if outcome.figures and tuple(sorted(point.items())) == wanted:
            return outcome.figures
    return {}


# ------------------------------------------------------------------------------
#  Guard band of INL at tt
# ------------------------------------------------------------------------------

GUARD_KEYS = ("inl_tt_extracted", "inl_tt_schematic")


def guard_path(block):
    return block.folder / "guard.toml"


def inl_target(block, path=None):
    """INL at tt that the search scores against: INL_TOOL less the guard band, the
    extraction shift of INL at tt measured at the start point where it is positive."""
    path = Path(path or guard_path(block))
    if not path.is_file():
        raise InputError(f"{path}: no such file; write it with 'lirtas guard {block.name} --report REPORT'")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: not valid TOML: {error}") from None
    if data.get("block") != block.name:
        raise InputError(f"{path}: 'block' is {data.get('block')!r}, not {block.name!r}")
    for key in GUARD_KEYS:
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise InputError(f"{path}: '{key}' must be a figure in C of 0 or more, not {value!r}")
    guard = max(data["inl_tt_extracted"] - data["inl_tt_schematic"], 0.0)
    if not guard < INL_TOOL:
        raise InputError(f"{path}: a guard band of {guard:.4f} C leaves nothing of {INL_TOOL} C")
    return INL_TOOL - guard


def guard_text(block, report, workers=2):
    """guard.toml of a block: INL at tt of its start table after extraction, from the
    report.json of 'signoff run signoff/start.toml -D block=NAME', and on the schematic
    from the search's own tempsweep at tt."""
    report = Path(report)
    if not report.is_file():
        raise InputError(f"{report}: no such report")
    try:
        data = json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{report}: not valid JSON: {error}") from None
    extracted = (data.get("figures") or {}).get("spec.inl_tt")
    if isinstance(extracted, bool) or not isinstance(extracted, (int, float)) or not math.isfinite(extracted):
        raise InputError(f"{report}: no figure 'spec.inl_tt'")
    with tempfile.TemporaryDirectory(prefix="lirtas-guard-") as folder:
        evaluator_, devices, _ = evaluator(block, folder, workers)
        try:
            point = point_of(block, devices)
            plain = {k: v for k, v in point.items() if k not in ("a", "b")}
            figures = evaluator_.run((int(point["a"]), int(point["b"])), plain, "tempsweep", "tt")
        finally:
            evaluator_.close()
    schematic = figures.get("inl_c")
    if not schematic or not math.isfinite(schematic[-1]):
        raise InputError(f"the tempsweep of {block.name}'s start table at tt printed no inl_c")
    return (f"# guard.toml: generated by 'lirtas guard {block.name}' from {report.parent.name}/report.json "
            f"and the start table; do not edit\n"
            f"# {'=' * 78}\n#  guard.toml    block {block.name}, extraction shift of INL at tt\n# {'=' * 78}\n\n"
            f"# Sign-off run {data.get('name')!r} (signoff {data.get('version')}, verdict {data.get('verdict')}); "
            f"the\n# schematic figure is the search's tempsweep at tt, 27 C, 3.3 V.\n\n"
            f'block = "{block.name}"\n'
            f"inl_tt_extracted = {extracted:.6f}\n"
            f"inl_tt_schematic = {schematic[-1]:.6f}\n")


# ------------------------------------------------------------------------------
#  Engine point within the budgets
# ------------------------------------------------------------------------------

SOLVE_SIZES = ("w", "m2"), ("w", "m3"), ("l", "m2"), ("l", "m3")
SOLVE_BOUND = {"w": (0.42, 20.0), "l": (0.5, 20.0)}
SHARE_FLOOR = 1e-30      # start-up share counted as this where ngspice resolves none
PAIRS       = 8          # pairs of mirror count and M1 units at most
PAIR_LEAST  = 90         # evaluations a pair solved at least: block A's took 64 and 89 (doc/sizing.rst, 14)
SOLVE_BUDGET = 90        # engine evaluations of the solve in 'lirtas size' (README, section 5)

# floor figures of search_feasible: the floor, and the scale of the margin (V, uA)
FLOORS = {"out_min_v": (OUT_FLOOR, 1.0), "idd_min_na": (FLOOR_NA, 1e-3)}


def room_names(block):
    """The headroom and floor figures that the block's search_feasible deck prints;
    a deck that prints on_state alone holds its floors inside the deck."""
    deck = (ROOT / "benches" / block.name / "search_feasible.sp").read_text()
    printed = set(re.findall(r'^echo "(\w+) = ', deck, re.M))
    names = sorted(name for name in printed if name.startswith("room_"))
    if not names:
        raise InputError(f"benches/{block.name}/search_feasible.sp prints no room_ figure")
    return names + [name for name in FLOORS if name in printed]


def run_margins(job, figures, names):
    """Margin of each budget in one search_feasible run, 0 or more when met: rooms in
    V over their need, OUT over its floor in V, the floor current in uA, the start-up
    share as a tenth of a decade under its budget. A run in the zero state counts -1
    on every budget."""
    from .objective import SHARE, need, on
    from .oppoint import LEAKAGE_SHARE
    keys = list(names) + [SHARE]
    if not on(figures):
        return {key: -1.0 for key in keys}
    found = {}
    for name in keys:
        values = figures.get(name)
        if not values or not math.isfinite(values[-1]):
            raise InputError(f"search_feasible run {job} printed no {name}")
        if name in FLOORS:
            floor, scale = FLOORS[name]
            found[name] = (values[-1] - floor) * scale
        elif name == SHARE:
            found[name] = 0.1 * math.log10(LEAKAGE_SHARE / max(values[-1], SHARE_FLOOR))
        else:
            found[name] = values[-1] - need(name)
    return found


def margins(results, names, current_ua):
    """Least margin of each budget over the search_feasible runs (run_margins), and
    the supply current under CURRENT_UA in uA."""
    if not results:
        raise InputError("no search_feasible run to take margins from")
    if not math.isfinite(current_ua):
        raise InputError(f"supply current at tt, 27 C is {current_ua}")
    found = {}
    for job, figures in results.items():
        for key, value in run_margins(job, figures, names).items():
            found[key] = min(found.get(key, math.inf), value)
    found["supply_current"] = CURRENT_UA - current_ua
    return found


def working_set(per_run):
    """The run of least margin of each budget, the runs that the solve steps on."""
    budgets = sorted({key for margins_ in per_run.values() for key in margins_})
    return sorted({min(per_run, key=lambda job: (per_run[job][key], str(job))) for key in budgets}, key=str)


def pairs(block, devices, count=PAIRS):
    """(a, M1 units) of the solve: the start table's and those around it, nearest first."""
    a0, units0 = devices[block.devices.m4].fingers, devices[block.devices.m1].series
    found = [(a, units) for a in range(max(1, a0 - 2), min(8, a0 + 2) + 1)
             for units in range(max(1, units0 - 1), units0 + 2)]
    found.sort(key=lambda pair: (abs(pair[0] - a0) + abs(pair[1] - units0), abs(pair[1] - units0), pair))
    return found[:count]


def pair_text(block, start_text, a, units):
    """The start table with the pair's mirror count and M1 units put in."""
    devices = parse(start_text, "start table", block)
    return table_text(block, start_text, point_of(block, devices, a=a, units=units))


def budget_problem(block, text, folder, workers=2, budget=60, cache=None, log=None, inl_tt=INL_TT):
    """The solve of one table's mirror count and M1: W2, W3, L2 and L3 in log-size
    against the INL that the engine predicts at tt, within the search's budgets.
    Returns (Problem, Evaluator); the caller closes the evaluator."""
    from concurrent.futures import ThreadPoolExecutor
    from .engine import PREDICT_TEMPS, evaluate as engine_at, predicted_from
    from .objective import CORNERS, SHIFTS, SUPPLIES, on
    from .oppoint import ZeroState
    from .session import parameter_line, parameterise, snap
    from .solve import NoPoint, Point, Problem
    evaluator_, devices, text = evaluator(block, folder, workers, cache, text, inl_tt)
    roles = block.devices
    fingers = (devices[roles.m4].fingers, devices[block.mirror.input].fingers)
    names = room_names(block)
    size_names = [parameter(key, getattr(roles, device)) for key, device in SOLVE_SIZES]
    start = {name: point_of(block, devices)[name] for name in size_names}
    bounds = {name: SOLVE_BOUND[name[0]] for name in size_names}
    every = [("search_feasible", corner, shift, vdd) for shift in ((0, 0),) + SHIFTS
             for vdd in SUPPLIES for corner in CORNERS]
    state = {"working": None}
    label = label_of(block, text)

    def full(sizes):
        return point_of(block, devices, **sizes)

    def plain(sizes):
        return {k: v for k, v in full(sizes).items() if k not in ("a", "b")}

    # the pair's netlist once, with its sizes as parameters, as the sessions take it
    base = Path(folder) / "pair.toml"
    base.write_text(text)
    body, written = parameterise(netlisted(block, base))

    def netlisted_table(sizes):
        # named by its sizes: the points of a gradient are written at once
        table = Path(folder) / ("solve_" + "_".join(f"{value:g}" for value in sizes.values()) + ".toml")
        table.write_text(table_text(block, text, full(sizes)))
        values = dict(written, **{name: snap(value) for name, value in sizes.items()})
        return table, body.replace(parameter_line(written), parameter_line(values), 1)

    def feasibility(sizes, jobs):
        """Margins of the runs in jobs and the supply current, and each run's margins."""
        results = {}
        evaluator_.runs(fingers, plain(sizes), jobs, results)
        figures = evaluator_.run(fingers, plain(sizes), "current", "tt")
        if not on(figures):
            raise NoPoint(f"{label}: the current bench at {sizes} is in the zero state")
        current = figures.get("idd_ua")
        if not current or not math.isfinite(current[-1]):
            raise InputError(f"the current bench at {sizes} printed no idd_ua")
        per_run = {job: run_margins(job, figures, names) for job, figures in results.items()}
        return margins(results, names, current[-1]), per_run

    def point(sizes, prediction):
        if state["working"] is None:
            found, per_run = feasibility(sizes, every)
            state["working"] = working_set(per_run)
            if log:
                log(f"  pair {label}: working set of {len(state['working'])} runs of {len(every)}")
        else:
            found, _ = feasibility(sizes, state["working"])
        if log:
            worst = min(found, key=found.get)
            log(f"  {label}  " + "  ".join(f"{k} {v:g}" for k, v in sizes.items())
                + f"  predicted {prediction.inl:.4f} C  least margin {worst} {found[worst]:+.4f}")
        return Point(prediction.inl, found)

    def evaluate_many(many):
        with ThreadPoolExecutor(workers) as pool:
            tables = list(pool.map(netlisted_table, many))
            jobs = [(k, t) for k in range(len(many)) for t in PREDICT_TEMPS]
            try:
                found = list(pool.map(lambda job: engine_at(block, tables[job[0]][0], "tt", job[1], 3.3,
                                                            netlist=tables[job[0]][1]), jobs))
            except ZeroState as stop:
                raise NoPoint(f"{label}: {stop}") from None
        predictions = [predicted_from(PREDICT_TEMPS, found[k * len(PREDICT_TEMPS):(k + 1) * len(PREDICT_TEMPS)])
                       for k in range(len(many))]
        return [point(sizes, prediction) for sizes, prediction in zip(many, predictions)]

    def evaluate(sizes):
        return evaluate_many([sizes])[0]

    def confirm(sizes):
        found, per_run = feasibility(sizes, every)
        broken = [job for job, run in per_run.items()
                  if job not in state["working"] and min(run.values()) < 0]
        if broken:
            state["working"] = sorted(set(state["working"]) | set(broken), key=str)
            if log:
                log(f"  pair {label}: {len(broken)} runs out of the working set broke a budget; "
                    f"{len(state['working'])} runs now")
        return not broken

    def feasible(sizes):
        outcome = evaluator_.outcome(full(sizes))
        return outcome.feasible, outcome.reason

    problem = Problem(label, start, bounds, evaluate, feasible, budget, evaluate_many, confirm)
    return problem, evaluator_


@dataclass
class Screen:
    """A pair at the start table's sizes: supply current at tt, 27 C and predicted INL."""
    pair: tuple
    current_ua: float
    predicted: float
    reason: str = ""

    @property
    def label(self):
        a, units, b = self.pair
        return pair_label(a, b, units)

    @property
    def order(self):
        """Current over CURRENT_UA first, then predicted INL; a pair with no on state last."""
        if not (math.isfinite(self.current_ua) and math.isfinite(self.predicted)):
            return (math.inf, math.inf)
        return (max(0.0, self.current_ua - CURRENT_UA), self.predicted)


def screen(block, text, pair, folder, workers=2, cache=None):
    """The pair's table at its start sizes: one engine prediction and one current bench."""
    from .engine import predict
    from .oppoint import ZeroState
    evaluator_, devices, text = evaluator(block, folder, 1, cache, text)
    point = point_of(block, devices)
    fingers = (int(point["a"]), int(point["b"]))
    table = Path(folder) / "screen.toml"
    table.write_text(text)
    try:
        current = evaluator_.run(fingers, {k: v for k, v in point.items() if k not in ("a", "b")},
                                 "current", "tt").get("idd_ua")
        if not current or not math.isfinite(current[-1]):
            return Screen(pair, math.nan, math.nan, "no on state in the current bench")
        predicted = predict(block, table, workers=workers).inl
    except ZeroState as stop:
        return Screen(pair, current[-1], math.nan, f"no on state: {stop}")
    finally:
        evaluator_.close()
    return Screen(pair, current[-1], predicted)


def solve_pairs(block, start_text, workers=2, budget=SOLVE_BUDGET, folder=None, cache=None, log=print,
                inl_tt=INL_TT):
    """The engine point within the budgets over the pairs: (best Solution or None,
    every Solution, table text of the best, or start_text where none is accepted,
    the screen of every pair). The start table's pair is solved first; where the
    budget gives more than one pair PAIR_LEAST evaluations, every other pair is
    screened at the start sizes, one evaluation each, and the first in screen order
    are solved too. The budget left after the screens is shared equally."""
    from .solve import engine_point as solved
    spare = None if folder else tempfile.TemporaryDirectory(prefix="lirtas-solve-")
    folder = Path(folder or spare.name)
    devices = parse(start_text, "start table", block)
    b = devices[block.mirror.input].fingers
    around = pairs(block, devices)
    texts = {}
    for a, units in around:
        texts[(a, units)] = pair_text(block, start_text, a, units)
    screens = []
    try:
        left, count = budget, max(1, budget // PAIR_LEAST)
        if count > 1:
            for a, units in around[1:]:
                found = screen(block, texts[(a, units)], (a, units, b), folder / f"screen_a{a}_m{units}",
                               workers, cache)
                screens.append(found)
                log(f"screen {found.label}: supply current {found.current_ua:.3f} uA, predicted "
                    f"{found.predicted:.4f} C" + (f"; {found.reason}" if found.reason else ""))
            left = budget - len(screens)
            count = max(1, left // PAIR_LEAST)
        chosen = [around[0]] + [one.pair[:2] for one in sorted(screens, key=lambda one: one.order)][:count - 1]
        each = left // len(chosen)

        def problems():
            # one pair's sessions at a time
            for a, units in chosen:
                problem, evaluator_ = budget_problem(block, texts[(a, units)], folder / f"a{a}_m{units}", workers,
                                                     each, cache, log, inl_tt)
                try:
                    yield problem
                finally:
                    evaluator_.close()

        best, solutions = solved(problems(), log)
    finally:
        if spare:
            spare.cleanup()
    if best is None:
        return None, solutions, start_text, screens
    text = next(texts[pair] for pair in chosen if label_of(block, texts[pair]) == best.label)
    devices = parse(text, "pair table", block)
    return best, solutions, table_text(block, text, point_of(block, devices, **best.sizes)), screens


def pair_label(a, b, units):
    """a:b, M1 xN: a pair as the solve and its log name it."""
    return f"{a}:{b}, M1 x{units}"


def label_of(block, text):
    """The label of a table's pair."""
    devices = parse(text, "table", block)
    roles = block.devices
    return pair_label(devices[roles.m4].fingers, devices[block.mirror.input].fingers, devices[roles.m1].series)
