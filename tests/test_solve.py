# ==============================================================================
#  test_solve.py    engine-point solve on snapped toy problems
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import minimize

from lirtas import InputError
from lirtas.solve import GRID, INSIDE, Point, Problem, engine_point, snapped, solve

BOUNDS = {"w_m2": (0.42, 20.0), "w_m3": (0.42, 20.0)}


def bowl(w2_best, w3_best, floor=0.0):
    """Predicted INL of a bowl in log-size, with its least value at (w2_best, w3_best)."""
    def evaluate(sizes):
        value = floor + (math.log(sizes["w_m2"] / w2_best)) ** 2 + (math.log(sizes["w_m3"] / w3_best)) ** 2
        return Point(value, {"room_m1": sizes["w_m2"] - 1.0})      # M1 room: W2 of 1 um or more
    return evaluate


def always(sizes):
    return True, ""


def problem(evaluate, label="8:2, M1 x4", start=None, feasible=always, budget=200):
    return Problem(label, start or {"w_m2": 0.69, "w_m3": 0.525}, BOUNDS, evaluate, feasible, budget)


def test_bowl_inside_the_budget_is_reached():
    found = solve(problem(bowl(2.0, 0.6)))
    assert found.success and found.accepted
    assert found.sizes["w_m2"] == pytest.approx(2.0, abs=0.03)
    assert found.sizes["w_m3"] == pytest.approx(0.6, abs=0.01)
    assert found.sizes == snapped(found.sizes)


def test_bowl_beyond_the_budget_stops_on_it_and_names_it():
    # the least value lies at W2 of 0.5 um, where M1 has no room; the solve stops
    # INSIDE past 1 um
    found = solve(problem(bowl(0.5, 0.6)))
    assert found.accepted
    assert 1.0 <= found.sizes["w_m2"] <= 1.0 + INSIDE + 2 * GRID
    assert found.active == ["room_m1"]


def test_sub_grid_step_zeroes_the_gradient_of_a_snapped_problem():
    """SLSQP's own difference step of 1.5e-8 leaves the snapped sizes as they are, so its
    gradient is zero and it stays at the start; steps of two grid steps move."""
    evaluate = bowl(2.0, 0.6)
    start = {"w_m2": 0.69, "w_m3": 0.525}
    names = list(start)

    def snapped_objective(x):
        return evaluate(snapped(dict(zip(names, np.exp(x))))).predicted

    x0 = np.log([start[n] for n in names])
    plain = minimize(snapped_objective, x0, method="SLSQP")
    assert np.allclose(plain.x, x0)
    found = solve(problem(evaluate, start=start))
    assert found.sizes["w_m2"] > 1.5


def test_incompatible_budgets_are_not_accepted():
    def evaluate(sizes):
        return Point(sizes["w_m3"], {"room_m1": sizes["w_m2"] - 2.0, "current": 1.0 - sizes["w_m2"]})
    found = solve(problem(evaluate))
    assert not found.success and not found.accepted


def test_success_that_fails_the_search_feasibility_is_dropped():
    found = solve(problem(bowl(2.0, 0.6), feasible=lambda sizes: (False, "M4C room -0.012 V at fs, -20 C, 3 V")))
    assert found.success and not found.accepted
    best, solutions = engine_point([problem(bowl(2.0, 0.6), feasible=lambda s: (False, "M4C room"))], log=lambda s: None)
    assert best is None and solutions[0].reason == "M4C room"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_predicted_pair_is_the_engine_point_in_either_order(order):
    pairs = [problem(bowl(2.0, 0.6, floor=0.30), label="8:2"), problem(bowl(2.0, 0.6, floor=0.20), label="6:2")]
    lines = []
    best, solutions = engine_point([pairs[k] for k in order], log=lines.append)
    assert best.label == "6:2"
    assert len(solutions) == 2 and len(lines) == 2


def test_pair_with_no_result_falls_back_and_says_so():
    lines = []
    best, _ = engine_point([problem(bowl(2.0, 0.6), budget=3)], log=lines.append)
    assert best is None
    assert "stopped at 3 evaluations" in lines[0]
    assert lines[-1] == "no pair accepted: the search restores feasibility from the start point"


def test_evaluations_are_counted_once_per_snapped_point():
    calls = []
    evaluate = bowl(2.0, 0.6)
    found = solve(problem(lambda sizes: calls.append(tuple(sizes.values())) or evaluate(sizes)))
    assert len(calls) == len(set(calls)) == found.evaluations


@pytest.mark.parametrize("point", [Point(math.nan, {"room_m1": 0.1}), Point(0.3, {}),
                                   Point(0.3, {"room_m1": math.inf}), None])
def test_garbled_evaluation_fails(point):
    with pytest.raises(InputError, match="no finite prediction"):
        solve(problem(lambda sizes: point))


def test_start_outside_its_bounds_fails():
    with pytest.raises(InputError, match="start size w_m2 = 0.3 outside its bounds"):
        solve(problem(bowl(2.0, 0.6), start={"w_m2": 0.3, "w_m3": 0.525}))


def test_far_least_value_is_reached_box_after_box():
    # 0.69 to 8 um is a factor of 11.6, past one box of 1.5 each way
    found = solve(problem(bowl(8.0, 0.6)))
    assert found.accepted
    # within SLSQP's tolerance of 0.01 on the bowl, (log 0.9)^2
    assert found.sizes["w_m2"] == pytest.approx(8.0, rel=0.05)
    box = int(found.message.rsplit("box ", 1)[1].split()[0])
    assert box >= 6


def test_point_without_an_on_state_ends_the_pair():
    from lirtas.solve import NoPoint
    evaluate = bowl(8.0, 0.6)

    def dies(sizes):
        if sizes["w_m2"] > 3.0:
            raise NoPoint("zero state")
        return evaluate(sizes)

    found = solve(problem(dies))
    assert not found.accepted and "no operating point: zero state" in found.message


def test_pair_stopped_by_its_budget_records_its_best_point_met():
    found = solve(problem(bowl(8.0, 0.6), budget=12))
    assert not found.accepted and "stopped at 12 evaluations" in found.message
    # the least prediction within the budgets so far, not the start
    assert found.sizes["w_m2"] > 1.0 and found.sizes != {"w_m2": 0.69, "w_m3": 0.525}


# ------------------------------------------------------------------------------
#  Gradients at once, and the working set
# ------------------------------------------------------------------------------

def test_gradient_points_go_to_the_parallel_evaluation_together():
    evaluate = bowl(2.0, 0.6)
    batches = []

    def many(points):
        batches.append(len(points))
        return [evaluate(sizes) for sizes in points]

    task = problem(evaluate)
    task.evaluate_many = many
    found = solve(task)
    assert found.accepted
    # two coordinates: a step down and up each, four points a gradient
    assert batches and max(batches) == 4
    assert found.evaluations >= sum(batches)


def test_parallel_evaluation_past_the_budget_stops_before_it_runs():
    evaluate = bowl(2.0, 0.6)
    asked = []
    task = problem(evaluate, budget=3)
    task.evaluate_many = lambda points: asked.append(len(points)) or [evaluate(s) for s in points]
    found = solve(task)
    assert not found.accepted and "stopped at 3 evaluations" in found.message
    assert asked == []


def test_parallel_evaluation_of_the_wrong_count_fails():
    task = problem(bowl(2.0, 0.6))
    task.evaluate_many = lambda points: [bowl(2.0, 0.6)(points[0])]
    with pytest.raises(InputError, match="1 evaluations returned for 4 points"):
        solve(task)


def test_run_out_of_the_working_set_widens_it_and_the_solve_goes_on():
    # the working set holds the M1 room only; the whole set also bounds W3 at 0.55 um
    wide = {"set": False}
    confirmed = []

    def evaluate(sizes):
        margins = {"room_m1": sizes["w_m2"] - 1.0}
        if wide["set"]:
            margins["room_m1"] = min(margins["room_m1"], sizes["w_m3"] - 0.55)
        return Point((math.log(sizes["w_m2"] / 2.0)) ** 2 + (math.log(sizes["w_m3"] / 0.5)) ** 2, margins)

    def confirm(sizes):
        confirmed.append(dict(sizes))
        if sizes["w_m3"] < 0.55 - 1e-9 and not wide["set"]:
            wide["set"] = True
            return False
        return True

    task = problem(evaluate, start={"w_m2": 1.2, "w_m3": 0.6})
    task.confirm = confirm
    found = solve(task)
    assert len(confirmed) == 2 and wide["set"]
    assert found.accepted and found.sizes["w_m3"] >= 0.55 - GRID
    assert found.evaluations > len(confirmed)


def test_working_set_held_at_the_result_needs_no_second_box():
    confirmed = []
    task = problem(bowl(2.0, 0.6))
    task.confirm = lambda sizes: confirmed.append(sizes) or True
    found = solve(task)
    assert found.accepted and len(confirmed) == 1
