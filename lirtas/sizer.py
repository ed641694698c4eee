# ==============================================================================
#  sizer.py    lirtas size: the search on a block's start point
# ==============================================================================

import math
import re
import tempfile
import time
from pathlib import Path

from . import ROOT, InputError
from .objective import Evaluator
from .oppoint import netlisted
from .search import BUDGET, Coordinate, Outcome, search
from .sizes import load

# Pelgrom coefficient of the 5 V nfet threshold, from 100 mismatch samples of
# 0.42/15 and of 1.0/2.5 at tt, 27 C (both 8.9 mV um).
AVT = 8.9e-3             # V um


def sigma(device, w, l, series=1):
    return AVT / math.sqrt(w * l * series)


def coordinates(devices):
    """W2, W3, then the PMOS sizes (M4 count, mirror unit, cascode unit, bias diode), then L2 and L3."""
    m2, m3, m4, m4c, mbp = (devices[name] for name in ("M2", "M3", "M4", "M4C", "MBP"))
    return [Coordinate("w_m2", m2.w, low=0.42, high=20.0),
            Coordinate("w_m3", m3.w, low=0.42, high=20.0),
            Coordinate("a", m4.fingers, grid=1, low=1, high=8, whole=True),
            Coordinate("w_m4", m4.w, low=0.84, high=10.0),
            Coordinate("w_m4c", m4c.w, low=0.84, high=10.0),
            Coordinate("w_mbp", mbp.w, low=0.42, high=10.0),
            Coordinate("l_m2", m2.l, low=0.5, high=20.0),
            Coordinate("l_m3", m3.l, low=0.5, high=20.0)]


def table_text(start_text, point):
    """The start table with the point's sizes put in."""
    text = start_text
    changes = {("M2", "w"): point["w_m2"], ("M3", "w"): point["w_m3"], ("M2", "l"): point["l_m2"],
               ("M3", "l"): point["l_m3"], ("M4", "w"): point["w_m4"], ("M5", "w"): point["w_m4"],
               ("M4", "fingers"): point["a"], ("M4C", "fingers"): point["a"]}
    for name, devices in (("w_m4c", ("M4C", "M5C")), ("w_mbp", ("MBP",))):
        if name in point:
            changes.update({(device, "w"): point[name] for device in devices})
    for (device, key), value in changes.items():
        pattern = rf"(\[device\.{device}\]\n(?:[a-z]+ *= *.*\n)*?{key} *= *)[^\n]*"
        value = int(value) if key == "fingers" else round(value, 3)
        text, count = re.subn(pattern, lambda m: m.group(1) + str(value), text, count=1)
        if not count:
            raise InputError(f"the size table has no device.{device}.{key}")
    return text


def evaluator(block, folder, workers=5):
    """(Evaluator, devices, start text) for the block's start point, sessions under folder."""
    start = ROOT / "blocks" / block / "start.toml"
    start_text = start.read_text()
    _, devices = load(start)
    sigmas = {"M1": sigma("M1", devices["M1"].w, devices["M1"].l, devices["M1"].series),
              "M3": sigma("M3", devices["M3"].w, devices["M3"].l)}
    cache = {}

    def netlists(fingers):
        if fingers not in cache:
            point = {"w_m2": devices["M2"].w, "w_m3": devices["M3"].w, "l_m2": devices["M2"].l,
                     "l_m3": devices["M3"].l, "w_m4": devices["M4"].w, "a": fingers[0]}
            path = Path(folder) / f"table_a{fingers[0]}.toml"
            path.write_text(table_text(start_text, point))
            cache[fingers] = netlisted(block, path)
        return cache[fingers]

    return Evaluator(block, sigmas, netlists, Path(folder) / "sessions", workers), devices, start_text


def point_of(devices, **changes):
    """The search point of the start table, with changes: size names as in the sessions."""
    point = {c.name: c.value for c in coordinates(devices)}
    point.update(changes)
    return dict(point, w_m5=point["w_m4"], w_m5c=point["w_m4c"], b=devices["M5"].fingers)


def size(block, budget=BUDGET, workers=5, log=print):
    """The searched point of a block: (Result, table text, restoring Result or None)."""
    folder = tempfile.TemporaryDirectory(prefix="lirtas-size-")
    evaluator_, devices, start_text = evaluator(block, folder.name, workers)
    b = devices["M5"].fingers
    started = time.monotonic()

    def evaluate(point):
        sizes = dict(point, w_m5=point["w_m4"], w_m5c=point["w_m4c"], b=b)
        outcome = evaluator_.outcome(sizes)
        log(f"{len(times) + 1:4d} {time.monotonic() - started:7.1f} s  "
            + "  ".join(f"{name} {value:g}" for name, value in point.items())
            + (f"  objective {outcome.objective:.4f}" if outcome.feasible else f"  infeasible: {outcome.reason}"))
        times.append(time.monotonic())
        return outcome

    def violation(point):
        outcome = evaluate(point)
        return Outcome(0.0 if outcome.feasible else outcome.violation, True, outcome.reason)

    times = []
    steps = coordinates(devices)
    try:
        # An infeasible start is first moved to the nearest feasible point, with the
        # headroom missing as the objective, so that the search proper starts feasible.
        restored = None
        first = evaluate({c.name: c.value for c in steps})
        if not first.feasible:
            log(f"start point infeasible ({first.reason}); restoring feasibility")
            restored = search(violation, steps, budget=budget - 1, target=0.0)
            for coordinate in steps:
                coordinate.step, coordinate.direction = 0.2, 1
            if restored.objective > 0:
                return restored, None, restored
        result = search(evaluate, steps, budget=budget - len(times))
    finally:
        evaluator_.close()
        folder.cleanup()
    return result, table_text(start_text, result.point), restored
