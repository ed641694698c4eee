# ==============================================================================
#  test_objective.py    search objective, feasibility and threshold shifts
# ==============================================================================

import math
import re

import pytest

from lirtas import ROOT
from lirtas.objective import CORNERS, SHIFTS, SUPPLIES, judge, shifted
from lirtas.sizer import AVT, sigma, table_text

NETLIST = (ROOT / "blocks/tsense_n/tsense_n.spice").read_text()


def healthy(inl_tt=0.4, inl=0.6, shift=0.2):
    """Figures of every run of one point, all feasible."""
    results = {}
    room = {f"room_{name}": [0.2] for name in ("m1", "m2", "m3", "m4", "m4c", "m5", "m5c")}
    for corner in CORNERS:
        results[("tempsweep", corner, (0, 0), None)] = {"on_state": [1], "inl_c": [inl_tt if corner == "tt" else inl]}
        results[("supply", corner, (0, 0), None)] = {"on_state": [1], "shift_c": [shift]}
        for vdd in SUPPLIES:
            results[("search_feasible", corner, (0, 0), vdd)] = {"idd_min_na": [300.0], "out_min_v": [0.7], **room}
    for sign in SHIFTS:
        results[("tempsweep", "tt", sign, None)] = {"on_state": [1], "inl_c": [inl]}
        for vdd in SUPPLIES:
            for corner in CORNERS:
                results[("search_feasible", corner, sign, vdd)] = {"idd_min_na": [300.0], "out_min_v": [0.7], **room}
    return results


# ------------------------------------------------------------------------------
#  Objective
# ------------------------------------------------------------------------------

def test_objective_is_the_largest_ratio_to_its_row():
    assert judge(healthy(inl_tt=0.4, inl=0.6, shift=0.2)).objective == pytest.approx(0.8)
    assert judge(healthy(inl_tt=0.2, inl=0.9, shift=0.2)).objective == pytest.approx(0.9)
    assert judge(healthy(inl_tt=0.2, inl=0.3, shift=0.45)).objective == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(0.7, 0.95), (0.95, 0.7)])
def test_worst_corner_in_either_order(first, second):
    results = healthy()
    results[("tempsweep", "ss", (0, 0), None)]["inl_c"] = [first]
    results[("tempsweep", "sf", (0, 0), None)]["inl_c"] = [second]
    assert judge(results).objective == pytest.approx(0.95)


def test_threshold_shift_counts_in_the_worst_inl():
    results = healthy()
    results[("tempsweep", "tt", (1, -1), None)]["inl_c"] = [1.2]
    assert judge(results).objective == pytest.approx(1.2)


# ------------------------------------------------------------------------------
#  Feasibility
# ------------------------------------------------------------------------------

def test_point_that_fails_only_at_sf_is_rejected():
    """O3: every other corner holds, sf at 3.0 V drops to the zero state."""
    results = healthy()
    results[("search_feasible", "sf", (0, 0), 3.0)]["idd_min_na"] = [0.01]
    outcome = judge(results)
    assert not outcome.feasible and math.isnan(outcome.objective)
    assert "zero state in search_feasible at sf, 3 V" in outcome.reason
    assert outcome.violation == pytest.approx(1.0)


def test_point_that_fails_only_under_a_shift_is_rejected():
    """B3: the unshifted point holds, M1 +3 sigma with M3 -3 sigma loses M4C's headroom."""
    results = healthy()
    results[("search_feasible", "fs", (1, -1), 3.0)]["room_m4c"] = [0.042]
    outcome = judge(results)
    assert not outcome.feasible
    assert outcome.reason == "M4C headroom 0.042 V in search_feasible at fs, 3 V, shift (1, -1)"
    assert outcome.violation == pytest.approx(0.008)


@pytest.mark.parametrize("room, feasible", [(0.049, False), (0.051, True)])
def test_headroom_edge(room, feasible):
    results = healthy()
    results[("search_feasible", "ss", (0, 0), 3.0)]["room_m4"] = [room]
    assert judge(results).feasible is feasible


@pytest.mark.parametrize("room, feasible", [(-0.001, False), (0.001, True)])
def test_m1_headroom_edge(room, feasible):
    results = healthy()
    results[("search_feasible", "ss", (0, 0), 3.0)]["room_m1"] = [room]
    assert judge(results).feasible is feasible


@pytest.mark.parametrize("current, feasible", [(19.0, False), (21.0, True)])
def test_current_floor_edge(current, feasible):
    results = healthy()
    results[("search_feasible", "ff", (0, 0), 3.6)]["idd_min_na"] = [current]
    assert judge(results).feasible is feasible


def test_missing_figure_is_infeasible():
    results = healthy()
    del results[("supply", "tt", (0, 0), None)]["shift_c"]
    outcome = judge(results)
    assert not outcome.feasible and "no shift_c in supply at tt" in outcome.reason


# ------------------------------------------------------------------------------
#  Threshold shifts and sizes
# ------------------------------------------------------------------------------

def test_shift_moves_only_the_gates_of_m1_and_m3():
    text = shifted(NETLIST, 0.0075, -0.0169)
    assert re.search(r"(?m)^xM1_0\n\+ VO3 M1G M1_S1 VSS\s*$", text)
    assert re.search(r"(?m)^xM1_1\n\+ M1_S1 M1G VSS VSS\s*$", text)
    assert re.search(r"(?m)^xM3\n\+ OUT M3G VSS VSS\s*$", text)
    assert re.search(r"(?m)^xM2\n\+ VO2 VO2 OUT OUT\s*$", text)
    assert "Vshift1 VO2 M1G 0.007500" in text and "Vshift3 OUT M3G -0.016900" in text
    assert text.index("Vshift1") < text.upper().index(".ENDS")


def test_sigma_by_hand():
    # 8.9 mV um over sqrt(0.42 x 15 x 2) and sqrt(1.0 x 2.5)
    assert sigma("M1", 0.42, 15, 2) == pytest.approx(AVT / math.sqrt(12.6), rel=1e-12)
    assert sigma("M3", 1.0, 2.5) == pytest.approx(5.629e-3, rel=1e-3)


def test_table_text_sets_the_searched_sizes():
    start = (ROOT / "blocks/tsense_n/start.toml").read_text()
    point = {"w_m2": 1.25, "w_m3": 0.9, "l_m2": 3.0, "l_m3": 2.0, "w_m4": 2.5, "a": 3}
    text = table_text(start, point)
    assert re.search(r"\[device\.M2\]\ntype += \"nfet\"\nw += 1\.25\nl += 3\.0", text)
    assert re.search(r"\[device\.M4\]\ntype += \"pfet\"\nw += 2\.5\nl += 4\.0\nfingers = 3", text)
    assert re.search(r"\[device\.M4C\]\ntype += \"pfet\"\nw += 2\.0\nl += 4\.0\nfingers = 3", text)
    assert re.search(r"\[device\.M5\]\ntype += \"pfet\"\nw += 2\.5\nl += 4\.0\nfingers = 2", text)


# ------------------------------------------------------------------------------
#  On the circuit
# ------------------------------------------------------------------------------

def test_circuit_point_that_fails_only_under_a_shift(tmp_path):
    """B3: W2 of 1.14 um holds every corner unshifted, and loses M4C's headroom at fs, 3.0 V,
    -20 C only with M1 3 sigma low and M3 3 sigma high (search run of 2026-12-24)."""
    from lirtas.sizer import evaluator, point_of

    found, devices, _ = evaluator("tsense_n", tmp_path, workers=2)
    try:
        outcome = found.outcome(point_of(devices, w_m2=1.14))
    finally:
        found.close()
    assert not outcome.feasible
    assert outcome.reason.startswith("M4C headroom") and "shift (-1, 1)" in outcome.reason
    assert "more" not in outcome.reason
