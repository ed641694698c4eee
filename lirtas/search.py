# ==============================================================================
#  search.py    stage 3: coordinate search over sizes
# ==============================================================================

import math
from dataclasses import dataclass, field

from .topology import GRID_UM, on_grid

FIRST_STEP  = 0.20       # relative step of a coordinate's first try
HALVINGS    = 2          # 20, 10, 5 %
FLOOR       = 0.01       # a step below 1 % of the size ends the coordinate
STEP_LIMITS = (0.5, 2.0) # next step after a gain, as a multiple of the last
GAIN_HOLD   = 0.10       # a gain of 10 % of the objective keeps the step as it is
MAX_STEP    = 0.40       # relative
PASS_GAIN   = 0.01       # a pass gaining less than 1 % of the objective ends the search
STEP_GAIN   = 0.001      # a step is taken only for 0.1 % of the objective, near inl_c's 1e-4 C of noise
BUDGET      = 200        # evaluations, a count


@dataclass
class Coordinate:
    """One size of the search: a width or length in um on a grid, or a whole count."""
    name: str
    value: float
    grid: float = GRID_UM
    low: float = 0.0
    high: float = math.inf
    step: float = FIRST_STEP
    direction: int = 1
    whole: bool = False

    def moved(self, sign, step):
        """The value one step away, on the grid and inside the bounds, or None."""
        if self.whole:
            target = self.value + sign * max(1, round(self.value * step))
        else:
            target = on_grid(self.value * (1 + sign * step))
        target = min(max(target, self.low), self.high)
        change = abs(target - self.value)
        if change < self.grid / 2 or (not self.whole and change < FLOOR * self.value):
            return None
        return round(target, 6)


@dataclass
class Outcome:
    """An evaluation: the objective, and the reason where the point is infeasible."""
    objective: float
    feasible: bool = True
    reason: str = ""
    violation: float = 0.0      # V of headroom missing, summed, and 1 for each zero state
    runs: int = 0               # bench runs it took
    reasons: list = field(default_factory=list)     # every failure of an infeasible point
    figures: dict = field(default_factory=dict)     # of a point measured in full


@dataclass
class Record:
    evaluation: int
    pass_number: int
    coordinate: str
    point: dict
    outcome: Outcome
    accepted: bool


@dataclass
class Result:
    point: dict
    objective: float
    evaluations: int
    passes: int
    log: list = field(default_factory=list)
    stopped: str = ""


class Budget(Exception):
    pass


def search(evaluate, coordinates, budget=BUDGET, pass_gain=PASS_GAIN, target=-math.inf, bounded=False):
    """Coordinate search of evaluate(point) -> Outcome, lowest objective first.

    The search ends early once the objective reaches target. With bounded, it
    calls evaluate(point, bound) with the objective to beat, and an outcome at
    or above the bound may be a lower bound only.
    """
    log = []
    point = {c.name: c.value for c in coordinates}

    def run(candidate, pass_number, name, bound=math.inf):
        if len(log) >= budget:
            raise Budget()
        outcome = evaluate(dict(candidate), bound) if bounded else evaluate(dict(candidate))
        record = Record(len(log) + 1, pass_number, name, dict(candidate), outcome, False)
        log.append(record)
        return outcome, record

    try:
        start, record = run(point, 0, "start")
    except Budget:
        return Result(point, math.nan, 0, 0, log, "no evaluation left")
    if not start.feasible or not math.isfinite(start.objective):
        return Result(point, math.nan, len(log), 0, log, f"start point infeasible: {start.reason}")
    record.accepted = True
    best = start.objective
    passes = 0
    stopped = ""
    try:
        while best > target:
            passes += 1
            before = best
            for coordinate in coordinates:
                best = walk(coordinate, point, best, run, passes, goal=target)
                if best <= target:
                    break
            if best <= target:
                stopped = f"target {target:g} reached"
                break
            if before - best < pass_gain * before:
                stopped = f"pass {passes} gained {(before - best) / before:.2%}, under {pass_gain:.0%}"
                break
    except Budget:
        stopped = f"{budget} evaluations spent"
    if not stopped:
        stopped = f"target {target:g} reached"
    return Result(dict(point), best, len(log), passes, log, stopped)


def walk(coordinate, point, best, run, pass_number, goal=-math.inf, step_gain=STEP_GAIN):
    """One coordinate for one pass; returns the best objective after it, at once
    when it reaches goal. A step is taken when it lowers the objective by
    step_gain of it or more; a smaller gain lies within the figures' own noise."""
    step = coordinate.step
    halvings = 0
    while True:
        gained = False
        for sign in (coordinate.direction, -coordinate.direction):
            target = coordinate.moved(sign, step)
            if target is None:
                continue
            candidate = dict(point, **{coordinate.name: target})
            needed = best * (1 - step_gain) if best > 0 else best
            outcome, record = run(candidate, pass_number, coordinate.name, needed)
            if outcome.feasible and math.isfinite(outcome.objective) and outcome.objective < needed:
                change = (best - outcome.objective) / best
                record.accepted = True
                best = outcome.objective
                coordinate.value = target
                point[coordinate.name] = target
                coordinate.direction = sign
                # the next step follows the relative gain, within limits
                low, high = STEP_LIMITS
                step = min(min(max(change / GAIN_HOLD, low), high) * step, MAX_STEP)
                coordinate.step = step
                gained = True
                break
        if gained:
            if best <= goal:
                return best
            halvings = 0
            continue
        if halvings == HALVINGS:
            return best
        halvings += 1
        step /= 2
        if coordinate.whole or step < FLOOR:
            return best
