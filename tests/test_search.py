# ==============================================================================
#  test_search.py    coordinate search on synthetic objectives
# ==============================================================================

import math

import pytest

from lirtas.search import BUDGET, STEP_GAIN, Coordinate, Outcome, search


def widths(**values):
    return [Coordinate(name, value) for name, value in values.items()]


def bowl(target):
    def evaluate(point):
        return Outcome(1.0 + sum(((point[name] - value) / value) ** 2 for name, value in target.items()))
    return evaluate


def test_bowl_converges():
    target = {"w2": 1.5, "w3": 0.8}
    result = search(bowl(target), widths(w2=1.0, w3=1.2))
    # the pass rule stops within 1 % of the objective, here about 0.1 of each width
    assert result.objective < 1.01
    assert result.point["w2"] == pytest.approx(1.5, rel=0.1)
    assert result.point["w3"] == pytest.approx(0.8, rel=0.1)
    assert result.evaluations < BUDGET
    assert "gained" in result.stopped


def test_rejected_first_step_does_not_end_the_search():
    # +20 % and -20 % both lose, +10 % gains
    def evaluate(point):
        return Outcome(abs(point["w2"] - 1.09) + 1.0)
    result = search(evaluate, widths(w2=1.0))
    assert result.point["w2"] == pytest.approx(1.09, abs=0.02)
    tried = [round(record.point["w2"], 3) for record in result.log[1:4]]
    assert tried == [1.2, 0.8, 1.1]


def test_infeasible_region_is_never_taken():
    # lower objective above 1.3 um, but infeasible there
    def evaluate(point):
        if point["w2"] > 1.3:
            return Outcome(math.nan, False, f"zero state at w2 = {point['w2']}")
        return Outcome(2.0 - point["w2"])
    result = search(evaluate, widths(w2=1.0))
    assert result.point["w2"] <= 1.3
    assert all(record.outcome.feasible for record in result.log if record.accepted)
    assert any(not record.outcome.feasible for record in result.log)
    assert all("zero state" in record.outcome.reason for record in result.log if not record.outcome.feasible)


def test_infeasible_first_step_does_not_end_the_coordinate():
    def evaluate(point):
        if point["w2"] > 1.1:
            return Outcome(math.nan, False, "collapses at sf, 125 C")
        return Outcome(2.0 - point["w2"])
    result = search(evaluate, widths(w2=1.0))
    assert result.point["w2"] > 1.0


@pytest.mark.parametrize("count", [1, 2, 3])
def test_pass_without_gain_costs_six_a_coordinate(count):
    names = [f"w{k}" for k in range(count)]
    result = search(lambda point: Outcome(1.0), [Coordinate(name, 1.0) for name in names])
    assert result.evaluations == 1 + 6 * count
    assert result.passes == 1


def test_whole_count_without_gain_costs_two():
    result = search(lambda point: Outcome(1.0), [Coordinate("a", 2, grid=1, low=1, high=8, whole=True)])
    assert result.evaluations == 1 + 2
    assert {record.point["a"] for record in result.log[1:]} == {1, 3}


def test_budget_stops_the_search():
    # every step gains a little, forever
    result = search(lambda point: Outcome(1.0 / point["w2"]), widths(w2=1.0), budget=BUDGET)
    assert result.evaluations == BUDGET
    assert result.stopped == f"{BUDGET} evaluations spent"


def test_flat_objective_leaves_no_nan_step():
    result = search(lambda point: Outcome(1.0), widths(w2=1.0))
    assert all(math.isfinite(record.point["w2"]) for record in result.log)


def test_later_pass_starts_at_the_last_gaining_direction():
    # w2 falls in the first pass; its optimum then moves up with w3
    def evaluate(point):
        return Outcome(1.0 + ((point["w2"] - 0.7 * point["w3"]) / 0.7) ** 2 + ((point["w3"] - 1.3) / 1.3) ** 2)
    result = search(evaluate, widths(w2=1.0, w3=1.0))
    first = [record for record in result.log if record.pass_number == 1 and record.coordinate == "w2"]
    second = [record for record in result.log if record.pass_number == 2 and record.coordinate == "w2"]
    end_of_first = [record.point["w2"] for record in first if record.accepted][-1]
    assert end_of_first < 1.0
    assert second and second[0].point["w2"] < end_of_first


def test_infeasible_start_stops_at_once():
    result = search(lambda point: Outcome(math.nan, False, "zero state at ss"), widths(w2=1.0))
    assert result.evaluations == 1
    assert "start point infeasible: zero state at ss" in result.stopped


# ------------------------------------------------------------------------------
#  Bounded evaluation
# ------------------------------------------------------------------------------

def test_bounded_search_passes_the_objective_to_beat():
    bounds = []

    def evaluate(point, bound):
        bounds.append(bound)
        return Outcome(1.0 + (point["w2"] - 1.2) ** 2)
    result = search(evaluate, widths(w2=1.0), bounded=True)
    assert bounds[0] == math.inf
    # each bound is the best objective found before the candidate, less the step gain
    best = math.inf
    for record, bound in zip(result.log, bounds):
        assert bound == pytest.approx(best * (1 - STEP_GAIN), rel=1e-12) if math.isfinite(best) else bound == best
        if record.accepted:
            best = record.outcome.objective


@pytest.mark.parametrize("low", [1.0, 1.3])
def test_lower_bound_at_the_best_is_never_taken(low):
    # a candidate cut short reports its lower bound, here equal to or above the best
    def evaluate(point, bound):
        if point["w2"] != 1.0:
            return Outcome(low, True, "no gain")
        return Outcome(1.0)
    result = search(evaluate, widths(w2=1.0), bounded=True)
    assert result.point["w2"] == 1.0
    assert not any(record.accepted for record in result.log[1:])


def test_target_ends_the_walk_at_once():
    # the headroom missing falls to zero at w2 = 1.68 (steps of 20 %, then 40 %); nothing after it is run
    result = search(lambda point: Outcome(max(0.0, 1.4 - point["w2"])), widths(w2=1.0), target=0.0)
    assert result.objective == 0.0
    assert result.evaluations == 3
    assert result.log[-1].accepted and result.log[-1].point["w2"] == pytest.approx(1.68)


def test_gain_keeps_walking_the_coordinate():
    # the objective falls all the way to w2 = 3, and stays below the widths tried
    result = search(lambda point: Outcome(0.01 + 0.01 * abs(point["w2"] - 3.0)), widths(w2=1.0))
    first_pass = [record for record in result.log if record.pass_number == 1 and record.accepted]
    assert len(first_pass) >= 3


@pytest.mark.parametrize("gain, taken", [(STEP_GAIN * 0.99, False), (STEP_GAIN * 1.01, True)])
def test_step_is_taken_only_for_the_step_gain(gain, taken):
    # the objective falls by gain of itself at the first step up, and rises anywhere else
    def evaluate(point, bound):
        if point["w2"] == 1.0:
            return Outcome(1.0)
        return Outcome(1.0 - gain if point["w2"] == pytest.approx(1.2) else 2.0)
    result = search(evaluate, widths(w2=1.0), bounded=True)
    assert (result.point["w2"] == pytest.approx(1.2)) is taken
    assert result.objective == (pytest.approx(1.0 - gain) if taken else 1.0)
