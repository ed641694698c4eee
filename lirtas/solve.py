# ==============================================================================
#  solve.py    engine point: least predicted INL within the budgets
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize

from . import InputError
from .topology import GRID_UM as GRID, on_grid

STEP_GRIDS = 2           # central differences span at least this many grid steps a side
REL_STEP   = 0.01        # relative, least step of a difference
MAX_ITER   = 30          # SLSQP iterations a box
BOX        = math.log(1.5)  # largest move of a log-size in one box
BOXES      = 8           # boxes a pair
TOLERANCE  = 0.01        # C, SLSQP's stopping tolerance: neighbouring grid points differ by up to 0.02 C
INSIDE     = TOLERANCE   # margin that SLSQP holds, so a violation within its tolerance still meets the budget
ACTIVE     = 0.02        # V or uA of margin under which a budget counts as active: twice INSIDE


class Budget(Exception):
    pass


class NoPoint(Exception):
    """The block has no on state at these sizes, so the engine cannot run there."""


@dataclass
class Point:
    """One evaluation: the predicted INL in C and the margin of each budget, 0 or more when met."""
    predicted: float
    margins: dict


@dataclass
class Problem:
    """One pair of the solve. evaluate(sizes) -> Point, on snapped sizes in um;
    feasible(sizes) -> (bool, reason), the search's own test of the snapped result.
    evaluate_many(list of sizes) -> list of Point runs the points of a gradient at
    once where given. confirm(sizes) -> bool, where given, checks a result of a
    box on every run of the budgets; false when a run left out of the working set
    broke a budget and was taken into it, which makes the points seen stale."""
    label: str
    start: dict
    bounds: dict
    evaluate: object
    feasible: object
    budget: int = 200        # evaluations, a count
    evaluate_many: object = None
    confirm: object = None


@dataclass
class Solution:
    label: str
    sizes: dict
    predicted: float
    success: bool
    message: str
    feasible: bool = False
    reason: str = ""
    evaluations: int = 0
    active: list = field(default_factory=list)

    @property
    def accepted(self):
        return self.success and self.feasible


def snapped(sizes):
    return {name: on_grid(value) for name, value in sizes.items()}


class Counted:
    """Evaluations of one problem on snapped sizes, each run once, at most budget of them."""

    def __init__(self, problem):
        self.problem = problem
        self.names = list(problem.start)
        self.seen = {}
        self.count = 0           # evaluations run, a confirmation counted as one

    def sizes(self, x):
        return snapped({name: math.exp(value) for name, value in zip(self.names, x)})

    def key(self, sizes):
        return tuple(sizes[name] for name in self.names)

    def spend(self, count):
        if self.count + count > self.problem.budget:
            raise Budget(f"{self.problem.budget} evaluations")
        self.count += count

    def checked(self, sizes, point):
        if not isinstance(point, Point) or not math.isfinite(point.predicted) or not point.margins \
                or not all(math.isfinite(v) for v in point.margins.values()):
            raise InputError(f"{self.problem.label}: evaluation at {sizes} gave no finite prediction "
                             f"and margins: {point}")
        self.seen[self.key(sizes)] = point
        return point

    def at(self, sizes):
        key = self.key(sizes)
        if key not in self.seen:
            self.spend(1)
            self.checked(sizes, self.problem.evaluate(dict(sizes)))
        return self.seen[key]

    def all_at(self, points):
        """Every point not seen yet, at once where the problem runs several."""
        missing = []
        for sizes in points:
            if self.key(sizes) not in self.seen and self.key(sizes) not in map(self.key, missing):
                missing.append(sizes)
        if len(missing) > 1 and self.problem.evaluate_many:
            self.spend(len(missing))
            found = self.problem.evaluate_many([dict(sizes) for sizes in missing])
            if len(found) != len(missing):
                raise InputError(f"{self.problem.label}: {len(found)} evaluations returned for {len(missing)} points")
            for sizes, point in zip(missing, found):
                self.checked(sizes, point)
        for sizes in missing:
            self.at(sizes)

    def best(self):
        """Sizes of the least prediction seen with every margin at 0 or more, or None."""
        met = [(point.predicted, key) for key, point in self.seen.items()
               if min(point.margins.values()) >= 0]
        return dict(zip(self.names, min(met)[1])) if met else None

    def steps(self, x):
        """Per coordinate, the snapped sizes a step down and up: at least STEP_GRIDS grid steps
        and REL_STEP each side, so that a step never lands on the same netlist."""
        here = self.sizes(x)
        pairs = []
        for name in self.names:
            size = here[name]
            step = max(REL_STEP * size, STEP_GRIDS * GRID)
            low, high = self.problem.bounds[name]
            down = dict(here, **{name: max(size - step, low)})
            up = dict(here, **{name: min(size + step, high)})
            down, up = snapped(down), snapped(up)
            if up[name] - down[name] < STEP_GRIDS * GRID:
                raise InputError(f"{self.problem.label}: bounds of {name} leave no room for a difference")
            pairs.append((down, up))
        return pairs

    def gradient(self, x, pick):
        """Central differences in log-size of pick(point), a number or an array."""
        rows = []
        steps = self.steps(x)
        self.all_at([sizes for pair in steps for sizes in pair])
        for (down, up), name in zip(steps, self.names):
            span = math.log(up[name]) - math.log(down[name])
            rows.append((np.asarray(pick(self.at(up)), float) - np.asarray(pick(self.at(down)), float)) / span)
        return np.array(rows).T


def solve(problem):
    """SLSQP on the predicted INL in log-size, subject to every margin at 0 or more."""
    counted = Counted(problem)
    names = counted.names
    for name in names:
        low, high = problem.bounds.get(name, (None, None))
        if low is None or not 0 < low <= problem.start[name] <= high:
            raise InputError(f"{problem.label}: start size {name} = {problem.start[name]} outside its bounds "
                             f"{problem.bounds.get(name)}")
    budgets = None

    def objective(x):
        return counted.at(counted.sizes(x)).predicted

    def margins(x):
        nonlocal budgets
        point = counted.at(counted.sizes(x))
        if budgets is None:
            budgets = sorted(point.margins)
        if sorted(point.margins) != budgets:
            raise InputError(f"{problem.label}: the budgets changed between evaluations")
        return np.array([point.margins[name] - INSIDE for name in budgets])

    x0 = np.array([math.log(problem.start[name]) for name in names])
    bounds = [(math.log(problem.bounds[name][0]), math.log(problem.bounds[name][1])) for name in names]
    # SLSQP in a box of BOX about the last point, box after box: its linearised
    # budgets would otherwise send the first step far out of the on state.
    x, success, message = x0, False, "no box run"
    try:
        margins(x0)
        for box_number in range(1, BOXES + 1):
            box = [(max(low, value - BOX), min(high, value + BOX)) for value, (low, high) in zip(x, bounds)]
            found = minimize(objective, x, method="SLSQP", bounds=box,
                             jac=lambda x: counted.gradient(x, lambda p: p.predicted),
                             constraints=[{"type": "ineq", "fun": margins,
                                           "jac": lambda x: counted.gradient(
                                               x, lambda p: [p.margins[name] for name in budgets])}],
                             options={"maxiter": MAX_ITER, "ftol": TOLERANCE})
            # a result on an edge of the box that is not a bound of the size goes on
            edge = any((v <= lo + 1e-9 and lo > blo + 1e-9) or (v >= hi - 1e-9 and hi < bhi - 1e-9)
                       for v, (lo, hi), (blo, bhi) in zip(found.x, box, bounds))
            x = found.x
            success = bool(found.success) and not edge
            message = f"{found.message} (status {found.status}) in box {box_number}" + (" at its edge" if edge else "")
            if success and problem.confirm:
                counted.spend(1)
                if not problem.confirm(counted.sizes(x)):
                    # SLSQP starts again from here on the wider working set
                    counted.seen.clear()
                    budgets = None
                    margins(x)
                    success = False
                    message += "; a run out of the working set broke a budget there"
            if success:
                break
    except Budget as stop:
        success, message = False, f"stopped at {stop}"
    except NoPoint as stop:
        success, message = False, f"no operating point: {stop}"
    sizes = counted.sizes(x)
    if not success and counted.best():
        # for the record: the least prediction met within every budget so far
        sizes = counted.best()
    try:
        point = counted.at(sizes)
    except (Budget, NoPoint):
        point = None
    solution = Solution(problem.label, sizes, point.predicted if point else math.nan, success, message,
                        evaluations=counted.count)
    if point:
        solution.active = sorted(name for name, value in point.margins.items() if value < ACTIVE)
    if success:
        solution.feasible, solution.reason = problem.feasible(dict(sizes))
    return solution


def engine_point(problems, log=print):
    """The accepted solution of least predicted INL over the pairs, and every solution.
    None where no pair is accepted: the search then restores from the start point."""
    solutions = []
    for problem in problems:
        solution = solve(problem)
        solutions.append(solution)
        verdict = "accepted" if solution.accepted else (
            f"dropped: {solution.message}" if not solution.success else f"dropped: {solution.reason}")
        log(f"pair {solution.label}: predicted {solution.predicted:.4f} C after {solution.evaluations} "
            f"evaluations, active {', '.join(solution.active) or 'none'}; {verdict}")
    accepted = [s for s in solutions if s.accepted]
    best = min(accepted, key=lambda s: s.predicted) if accepted else None
    if best is None:
        log("no pair accepted: the search restores feasibility from the start point")
    return best, solutions
