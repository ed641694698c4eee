# ==============================================================================
#  sizer.py    lirtas size: the search on a block's start point
# ==============================================================================

import math
import re
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, InputError
from .objective import FLOOR_NA, OUT_FLOOR, Evaluator
from .oppoint import netlisted
from .search import BUDGET, Coordinate, Outcome, search
from .sizes import load

# Pelgrom coefficients of the 5 V thresholds, V um; test_objective.py measures
# them again on 100 instances of the kit's tt_mm section at 27 C.
AVT = {"nfet": 8.9e-3, "pfet": 13.1e-3}


def sigma(kind, w, l, series=1):
    """One sigma of the threshold in V, for series units of w by l."""
    if kind not in AVT:
        raise InputError(f"device type {kind!r} has no Pelgrom coefficient; known: {', '.join(AVT)}")
    return AVT[kind] / math.sqrt(w * l * series)


# Widest unit of the mirror and cascodes: at 10 um the middle of block A's
# PMOS row lies more than 15 um of diffusion from its tap (LU.3), and block
# B's NMOS row takes the same floor plan.
MIRROR_W_MAX = 8.0       # um

# Engine point: Newton steps on K21 + K22 in log W2 and log W3
ENGINE_STEP  = 0.10      # relative, finite differences of the gradient
ENGINE_TRIES = 6         # steps along the gradient at most
ENGINE_TOL   = 0.05      # of |K21 + K22| at the start
ENGINE_MOVE  = 1.0       # largest move of log W, about a factor of 2.7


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
    for (device, key), value in changes.items():
        pattern = rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?{key} *= *)[^\n]*"
        value = int(value) if key == "fingers" else round(value, 3)
        text, count = re.subn(pattern, lambda m: m.group(1) + str(value), text, count=1)
        if not count:
            raise InputError(f"the size table has no device.{device}.{key}")
    return text


def evaluator(block, folder, workers=5, cache=None):
    """(Evaluator, devices, start text) for the block's start point, sessions under folder."""
    start_text = block.start.read_text()
    devices = load(block.start, block)
    roles = block.devices
    m1, m2, m3, m4 = (devices[name] for name in (roles.m1, roles.m2, roles.m3, roles.m4))
    sigmas = {m1.name: sigma(m1.type, m1.w, m1.l, m1.series), m3.name: sigma(m3.type, m3.w, m3.l)}
    written = {}

    def netlists(fingers):
        if fingers not in written:
            point = {parameter("w", m2.name): m2.w, parameter("w", m3.name): m3.w, parameter("l", m2.name): m2.l,
                     parameter("l", m3.name): m3.l, parameter("w", m4.name): m4.w, "a": fingers[0]}
            path = Path(folder) / f"table_a{fingers[0]}.toml"
            path.write_text(table_text(block, start_text, point))
            written[fingers] = netlisted(block, path)
        return written[fingers]

    return Evaluator(block, sigmas, netlists, Path(folder) / "sessions", workers, cache), devices, start_text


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


def engine_sum(block, start_text, devices, folder, w2, w3, workers=1):
    """K21 + K22 of the engine at tt, 27 C, 3.3 V with W2 and W3 put in, A/C2."""
    from .engine import evaluate
    path = Path(folder) / f"engine_w2_{w2:g}_w3_{w3:g}.toml"
    widths = {parameter("w", block.devices.m2): w2, parameter("w", block.devices.m3): w3}
    path.write_text(table_text(block, start_text, point_of(block, devices, **widths)))
    forcing = evaluate(block, path, workers=workers).system.second_forcing
    return forcing[0] + forcing[1]


def on_grid(value, low=0.42, high=20.0):
    return round(min(max(value, low), high) * 200) / 200


def engine_point(value, w2, w3, log=print, names=("w_m2", "w_m3")):
    """W2 and W3 at the nearest zero of value(w2, w3) in log widths: the gradient at
    the start, then steps along it. Returns (w2, w3, [(w2, w3, value)])."""
    seen = []

    def one(a, b):
        a, b = on_grid(a), on_grid(b)
        found = value(a, b)
        seen.append((a, b, found))
        log(f"engine {len(seen):2d}  {names[0]} {a:g}  {names[1]} {b:g}  K21 + K22 {found:.4e} A/C2")
        return found

    g0 = one(w2, w3)
    gradient = [(one(w2 * (1 + ENGINE_STEP), w3) - g0) / math.log(1 + ENGINE_STEP),
                (one(w2, w3 * (1 + ENGINE_STEP)) - g0) / math.log(1 + ENGINE_STEP)]
    norm = gradient[0] ** 2 + gradient[1] ** 2
    if norm == 0:
        return w2, w3, seen
    # the least move that zeroes the linear model, along the gradient
    direction = [-g0 * g / norm for g in gradient]
    largest = max(abs(d) for d in direction)
    if largest > ENGINE_MOVE:
        direction = [d * ENGINE_MOVE / largest for d in direction]
    reach = ENGINE_MOVE / max(abs(d) for d in direction)

    def at(s):
        return w2 * math.exp(s * direction[0]), w3 * math.exp(s * direction[1])

    # Along the gradient: regula falsi with the Illinois halving once the zero is
    # bracketed, since the sum need not be monotonic there; else the least |sum| seen.
    best = (abs(g0), 0.0)
    low, high = (0.0, g0), None
    s = 1.0
    for _ in range(ENGINE_TRIES):
        g = one(*at(s))
        best = min(best, (abs(g), s))
        if abs(g) <= ENGINE_TOL * abs(g0):
            break
        if high is None:
            if (g > 0) != (g0 > 0):
                high = (s, g)
            elif s >= reach or g == low[1]:
                break              # no zero within the largest move
            else:
                # secant on, up to the largest move
                low, s = (s, g), min(s - g * (s - low[0]) / (g - low[1]), reach)
                continue
        elif (g > 0) == (high[1] > 0):
            high, low = (s, g), (low[0], low[1] / 2)
        else:
            low, high = (s, g), (high[0], high[1] / 2)
        s = (low[0] * high[1] - high[0] * low[1]) / (high[1] - low[1])
    a, b = at(best[1])
    return on_grid(a), on_grid(b), seen


@dataclass
class Sizing:
    """What 'lirtas size' found, for the table and the log."""
    start: dict
    engine: dict
    engine_runs: list
    records: list
    result: object
    restored: object = None
    seconds: float = 0.0
    runs: int = 0
    retries: int = 0
    table: str = ""
    engine_table: str = ""

    @property
    def feasible(self):
        return self.result is not None and math.isfinite(self.result.objective)


def size(block, budget=BUDGET, workers=5, log=print, cache=None, from_engine=True):
    """The searched point of a block, as a Sizing; its result is None where no feasible
    point was found. A cache serves bench runs of decks already run. Without the engine
    point (from_engine false) the search starts from the start point itself."""
    folder = tempfile.TemporaryDirectory(prefix="lirtas-size-")
    evaluator_, devices, start_text = evaluator(block, folder.name, workers, cache)
    b = devices[block.mirror.input].fingers
    started = time.monotonic()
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
        start = {c.name: c.value for c in steps}
        first = evaluate(start, phase="start")
        engine, engine_runs = None, []
        if from_engine:
            w2, w3, engine_runs = engine_point(
                lambda w2, w3: engine_sum(block, start_text, devices, folder.name, w2, w3, min(workers, 3)),
                start[parameter("w", block.devices.m2)], start[parameter("w", block.devices.m3)], log,
                (parameter("w", block.devices.m2), parameter("w", block.devices.m3)))
            steps[0].value, steps[1].value = w2, w3
            engine = {c.name: c.value for c in steps}
            first = evaluate(engine, phase="engine")
        sizing = Sizing(start, engine, engine_runs, records, None)
        # An infeasible first point is moved to the nearest feasible point, with the
        # headroom missing as the objective, so that the search proper starts feasible.
        if not first.feasible:
            log(f"{'engine' if from_engine else 'start'} point infeasible ({first.reason}); restoring feasibility")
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
    if engine is not None:
        sizing.engine_table = generated(block, table_text(block, start_text, engine), "engine.toml", "engine point")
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
    """The search log as a short report: every evaluation, and the count of each pass."""
    lines = [f"# search.txt: generated by 'lirtas size {block.name}'; do not edit", "",
             "Engine point: K21 + K22 of the engine at tt, 27 C, 3.3 V", ""]
    if sizing.engine is None:
        lines[0] = f"# search.txt: generated by 'lirtas size {block.name} --no-engine'; do not edit"
        lines[2] = "Engine point: not run; the search starts from the start point"
    w2_name, w3_name = parameter("w", block.devices.m2), parameter("w", block.devices.m3)
    lines += [f"  engine {k:2d}  {w2_name} {w2:g}  {w3_name} {w3:g}  K21 + K22 {value:+.4e} A/C2"
              for k, (w2, w3, value) in enumerate(sizing.engine_runs, 1)]
    lines += ["", "Evaluations: number, phase, pass, coordinate, value, outcome ('*' taken, "
              "'=' measured before, not run again)", ""]
    logs = {"restore": list(sizing.restored.log) if sizing.restored else [],
            "search": list(sizing.result.log) if sizing.result else []}
    per_pass = {}
    previous = None
    for number, (phase, point, outcome, repeat) in enumerate(sizing.records, 1):
        record = logs[phase].pop(0) if phase in logs and logs[phase] else None
        coordinate = record.coordinate if record else phase
        mark = "*" if record and record.accepted else (" " if record else "*")
        step = f"{point[coordinate]:g}" if coordinate in point else "-"
        pass_number = record.pass_number if record else 0
        if phase == "search" and not repeat:
            per_pass[pass_number] = per_pass.get(pass_number, 0) + 1
        lines.append(f"  {number:4d} {phase:8s} {pass_number:2d}  {coordinate:6s} {step:>7s} "
                     f"{'=' if repeat else mark} {describe(outcome)}")
        previous = point
    lines += ["", "Evaluations of the search per pass (pass 0 is its start point)", ""]
    lines += [f"  pass {k:2d}  {count:4d}" for k, count in sorted(per_pass.items())]
    stopped = sizing.result.stopped if sizing.result else (sizing.restored.stopped if sizing.restored else "")
    lines += ["", f"Stopped: {stopped}",
              f"Evaluations: {sum(1 for *_, repeat in sizing.records if not repeat)} "
              f"(engine runs {len(sizing.engine_runs)})", ""]
    if sizing.feasible:
        lines.append("Searched point: " + "  ".join(f"{k} {v:g}" for k, v in sizing.result.point.items())
                     + f"  objective {sizing.result.objective:.4f}")
    else:
        lines.append("No feasible point found.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Engine point within the budgets
# ------------------------------------------------------------------------------

CURRENT_UA  = 3.0        # uA, supply current at tt, 27 C, 3.3 V
SOLVE_SIZES = ("w", "m2"), ("w", "m3"), ("l", "m2"), ("l", "m3")
SOLVE_BOUND = {"w": (0.42, 20.0), "l": (0.5, 20.0)}
SHARE_FLOOR = 1e-30      # start-up share counted as this where ngspice resolves none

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


def margins(results, names, current_ua):
    """Least margin of each budget over the search_feasible runs, 0 or more when met:
    rooms in V over their need, OUT over its floor in V, the floor current in uA, the
    start-up share as a tenth of a decade under its budget, and the supply current
    under CURRENT_UA in uA. A run in the zero state counts -1 on every budget."""
    from .objective import SHARE, need, on
    from .oppoint import LEAKAGE_SHARE
    if not results:
        raise InputError("no search_feasible run to take margins from")
    if not math.isfinite(current_ua):
        raise InputError(f"supply current at tt, 27 C is {current_ua}")
    keys = list(names) + [SHARE]
    found = {key: math.inf for key in keys}

    def least(key, value):
        found[key] = min(found[key], value)

    for job, figures in results.items():
        if not on(figures):
            for key in keys:
                least(key, -1.0)
            continue
        for name in keys:
            values = figures.get(name)
            if not values or not math.isfinite(values[-1]):
                raise InputError(f"search_feasible run {job} printed no {name}")
            if name in FLOORS:
                floor, scale = FLOORS[name]
                least(name, (values[-1] - floor) * scale)
            elif name == SHARE:
                least(name, 0.1 * math.log10(LEAKAGE_SHARE / max(values[-1], SHARE_FLOOR)))
            else:
                least(name, values[-1] - need(name))
    found["supply_current"] = CURRENT_UA - current_ua
    return found


def budget_problem(block, start_text, devices, evaluator_, folder, workers=3, budget=200, log=None):
    """The solve of the start table's mirror ratio and M1: W2, W3, L2 and L3 in log-size
    against the INL that the engine predicts at tt, within the search's budgets."""
    from .engine import predict
    from .objective import CORNERS, SHIFTS, SUPPLIES
    from .oppoint import ZeroState
    from .solve import NoPoint, Point, Problem
    roles = block.devices
    b = devices[block.mirror.input].fingers
    a = devices[roles.m4].fingers
    names = room_names(block)
    size_names = [parameter(key, getattr(roles, device)) for key, device in SOLVE_SIZES]
    start = {name: point_of(block, devices)[name] for name in size_names}
    bounds = {name: SOLVE_BOUND[name[0]] for name in size_names}
    jobs = [("search_feasible", corner, shift, vdd) for shift in ((0, 0),) + SHIFTS
            for vdd in SUPPLIES for corner in CORNERS]
    count = [0]

    def full(sizes):
        return point_of(block, devices, **sizes)

    def evaluate(sizes):
        point = full(sizes)
        count[0] += 1
        table = Path(folder) / f"solve_{count[0]}.toml"
        table.write_text(table_text(block, start_text, point))
        try:
            predicted = predict(block, table, workers=workers).inl
        except ZeroState as stop:
            raise NoPoint(f"{sizes}: {stop}") from None
        fingers = (a, b)
        plain = {k: v for k, v in point.items() if k not in ("a", "b")}
        results = {}
        evaluator_.runs(fingers, plain, jobs, results)
        current = evaluator_.run(fingers, plain, "current", "tt").get("idd_ua")
        if not current or not math.isfinite(current[-1]):
            raise InputError(f"the current bench at {sizes} printed no idd_ua")
        found = Point(predicted, margins(results, names, current[-1]))
        if log:
            worst = min(found.margins, key=found.margins.get)
            log(f"  {count[0]:3d}  " + "  ".join(f"{k} {v:g}" for k, v in sizes.items())
                + f"  predicted {predicted:.4f} C  least margin {worst} {found.margins[worst]:+.4f}")
        return found

    def feasible(sizes):
        outcome = evaluator_.outcome(full(sizes))
        return outcome.feasible, outcome.reason

    return Problem(f"{a}:{b}, M1 x{devices[roles.m1].series}", start, bounds, evaluate, feasible, budget)


def solve_engine_point(block, workers=3, budget=200, log=print, cache=None):
    """The engine point within the budgets for the start table's pair: (best, solutions, seconds)."""
    from .solve import engine_point as solved
    folder = tempfile.TemporaryDirectory(prefix="lirtas-solve-")
    evaluator_, devices, start_text = evaluator(block, folder.name, workers, cache)
    started = time.monotonic()
    try:
        problem = budget_problem(block, start_text, devices, evaluator_, folder.name, workers, budget, log)
        best, solutions = solved([problem], log)
    finally:
        evaluator_.close()
        folder.cleanup()
    return best, solutions, time.monotonic() - started
