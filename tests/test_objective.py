# ==============================================================================
#  test_objective.py    search objective, feasibility and threshold shifts
# ==============================================================================

import math
import re

import pytest

from lirtas import ROOT
from lirtas import InputError
from lirtas.objective import (AVT, CORNERS, SHIFTS, SUPPLIES, Evaluator, judge, lower_bound, scored, shift_expression,
                              shifted, sigma)
from lirtas.sizer import table_text
from lirtas.sizes import load
from lirtas.topology import resolve

BLOCK   = resolve("tsense_n")
NETLIST = (ROOT / "blocks/tsense_n/tsense_n.spice").read_text()


def healthy(inl_tt=0.4, inl=0.6, shift=0.2):
    """Figures of every run of one point, all feasible."""
    results = {}
    room = {f"room_{name}": [0.2] for name in ("m1", "m2", "m3", "m4", "m4c", "m5", "m5c")}
    for corner in CORNERS:
        results[("tempsweep", corner, (0, 0), None)] = {"on_state": [1], "inl_c": [inl_tt if corner == "tt" else inl]}
        results[("supply", corner, (0, 0), None)] = {"on_state": [1], "shift_c": [shift]}
        for vdd in SUPPLIES:
            results[("search_feasible", corner, (0, 0), vdd)] = {"idd_min_na": [300.0], "out_min_v": [0.7],
                                                                  "startup_share": [1e-20], **room}
    results[("current", "tt", (0, 0), None)] = {"on_state": [1], "idd_ua": [2.5]}
    for sign in SHIFTS:
        results[("tempsweep", "tt", sign, None)] = {"on_state": [1], "inl_c": [inl]}
        for vdd in SUPPLIES:
            for corner in CORNERS:
                results[("search_feasible", corner, sign, vdd)] = {"idd_min_na": [300.0], "out_min_v": [0.7],
                                                                   "startup_share": [1e-20], **room}
    return results


# ------------------------------------------------------------------------------
#  Objective
# ------------------------------------------------------------------------------

def test_objective_is_the_largest_ratio_to_its_row():
    assert judge(healthy(inl_tt=0.4, inl=0.6, shift=0.2)).objective == pytest.approx(0.8)
    assert judge(healthy(inl_tt=0.2, inl=0.9, shift=0.2)).objective == pytest.approx(0.9)
    assert judge(healthy(inl_tt=0.2, inl=0.3, shift=0.45)).objective == pytest.approx(0.9)


@pytest.mark.parametrize("current, feasible", [(2.999, True), (3.001, False)])
def test_supply_current_edge(current, feasible):
    results = healthy()
    results[("current", "tt", (0, 0), None)]["idd_ua"] = [current]
    outcome = judge(results)
    assert outcome.feasible is feasible
    if not feasible:
        assert "supply current 3.001 uA over 3 uA" in outcome.reason
        assert outcome.violation == pytest.approx(0.1 * 0.001)


def test_missing_supply_current_is_infeasible():
    results = healthy()
    del results[("current", "tt", (0, 0), None)]["idd_ua"]
    outcome = judge(results)
    assert not outcome.feasible and "no idd_ua" in outcome.reason


def test_inl_at_tt_is_scored_against_the_target_given():
    # 0.2 C against 0.2082 C is 0.961; against the 0.5 C of the row, 0.4
    outcome = judge(healthy(inl_tt=0.2, inl=0.3, shift=0.1), 0.2082)
    assert outcome.objective == pytest.approx(0.2 / 0.2082)
    assert outcome.figures == {"inl_tt": 0.2, "inl_worst": 0.3, "shift_worst": 0.1}
    assert scored(outcome.figures) == pytest.approx(0.4)
    assert lower_bound(healthy(inl_tt=0.2, inl=0.3, shift=0.1), 0.2082) == pytest.approx(0.2 / 0.2082)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_score_takes_the_greater_ratio_in_either_order(order):
    pair = [("inl_tt", 0.1), ("inl_worst", 0.9)]
    figures = dict([pair[k] for k in order], shift_worst=0.1)
    assert scored(figures, 0.2) == pytest.approx(0.9)
    figures["inl_tt"] = 0.2
    assert scored(figures, 0.2) == pytest.approx(1.0)


def test_score_against_no_target_fails():
    from lirtas import InputError
    with pytest.raises(InputError, match="scored against 0"):
        scored({"inl_tt": 0.1, "inl_worst": 0.1, "shift_worst": 0.1}, 0)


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
    assert "zero state from -20 to 125 C in search_feasible at sf, 3 V" in outcome.reason
    assert outcome.violation == pytest.approx(1.0)


def test_point_that_fails_only_under_a_shift_is_rejected():
    """B3: the unshifted point holds, M1 +3 sigma with M3 -3 sigma loses M4C's headroom."""
    results = healthy()
    results[("search_feasible", "fs", (1, -1), 3.0)]["room_m4c"] = [0.042]
    outcome = judge(results)
    assert not outcome.feasible
    assert outcome.reason == "M4C headroom 0.042 V at -20 C in search_feasible at fs, 3 V, shift (1, -1)"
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


@pytest.mark.parametrize("share, feasible", [(1.01e-3, False), (0.99e-3, True)])
def test_startup_share_edge(share, feasible):
    """B-R3: start-up current at most 0.1 % of I2, here at fs, 3.6 V under a shift."""
    results = healthy()
    results[("search_feasible", "fs", (1, 1), 3.6)]["startup_share"] = [share]
    outcome = judge(results)
    assert outcome.feasible is feasible
    if not feasible:
        assert outcome.reason == "start-up current 0.101 % of I2 from -20 to 125 C in search_feasible at fs, 3.6 V, shift (1, 1)"
        assert outcome.violation == pytest.approx(0.1 * (1 + math.log10(1.01)))


@pytest.mark.parametrize("share", [None, [float("nan")]])
def test_missing_or_garbled_startup_share_is_infeasible(share):
    results = healthy()
    figures = results[("search_feasible", "tt", (0, 0), 3.0)]
    if share is None:
        del figures["startup_share"]
    else:
        figures["startup_share"] = share
    outcome = judge(results)
    assert not outcome.feasible and outcome.violation == pytest.approx(1.0)


@pytest.mark.parametrize("room, feasible", [(-0.001, False), (0.001, True)])
def test_vo2p_headroom_edge(room, feasible):
    """Block B's VO2P budget carries its own 0.1 V, so its figure is held to 0."""
    results = healthy()
    for figures in results.values():
        if "room_m1" in figures:
            figures["room_vo2p"] = [0.2]
    results[("search_feasible", "sf", (-1, -1), 3.0)]["room_vo2p"] = [room]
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
#  Stages of an evaluation
# ------------------------------------------------------------------------------

def test_lower_bound_by_hand():
    # 0.3 C at tt is 0.6 of its row; 0.7 C at ss is 0.7 of its row
    results = {("tempsweep", "tt", (0, 0), None): {"inl_c": [0.3]},
               ("tempsweep", "ss", (0, 0), None): {"inl_c": [0.7]}}
    assert lower_bound(results) == pytest.approx(0.7)
    results[("supply", "fs", (0, 0), None)] = {"shift_c": [0.45]}
    assert lower_bound(results) == pytest.approx(0.9)


@pytest.mark.parametrize("tt, shifted_inl", [(0.45, 0.2), (0.2, 0.95)])
def test_lower_bound_takes_the_greater_in_either_order(tt, shifted_inl):
    results = {("tempsweep", "tt", (0, 0), None): {"inl_c": [tt]},
               ("tempsweep", "tt", (1, -1), None): {"inl_c": [shifted_inl]}}
    assert lower_bound(results) == pytest.approx(max(tt / 0.5, shifted_inl / 1.0))


def test_lower_bound_never_exceeds_the_objective():
    results = healthy(inl_tt=0.4, inl=0.6, shift=0.2)
    assert lower_bound(results) == pytest.approx(judge(results).objective)


class Canned(Evaluator):
    """An evaluator that answers each run from a table of figures, no ngspice."""

    def __init__(self, results, workers=2, rank=None):
        super().__init__(BLOCK, {"M1": ("nfet", 4), "M3": ("nfet", 1)}, None, workers=workers, rank=rank)
        self.table = results
        self.asked = []

    def run(self, fingers, sizes, bench, corner, shift=(0, 0), vdd=None):
        self.asked.append((bench, corner, shift, vdd))
        return self.table[(bench, corner, shift, vdd)]


POINT = {"a": 8, "b": 2, "w_m2": 1.0}
FEASIBILITY = len(CORNERS) * len(SUPPLIES) * (1 + len(SHIFTS))
FIGURES = 2 + len(CORNERS) - 1 + len(SHIFTS) + len(CORNERS)       # tt and current, then the rest
WORKING = [("search_feasible", "fs", (1, 1), 3.0), ("search_feasible", "sf", (-1, -1), 3.0),
           ("search_feasible", "ss", (0, 0), 3.6)]


def feasibility_asked(canned):
    return [key for key in canned.asked if key[0] == "search_feasible"]


@pytest.mark.parametrize("failing, asked", [(0, 2), (1, 2), (2, 3)])
def test_bounded_evaluation_stops_at_the_first_working_pair_with_a_failure(failing, asked):
    results = healthy()
    results[WORKING[failing]]["room_m1"] = [-0.001]
    canned = Canned(results)
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT, bound=1.0)
    assert not outcome.feasible and outcome.reason.startswith("M1 headroom -0.001 V")
    # tt and the current, then the working set two runs at a time up to the pair that fails
    assert len(canned.asked) == 2 + asked
    assert set(feasibility_asked(canned)[:2]) == set(WORKING[:2]) and feasibility_asked(canned)[2:] == WORKING[2:asked]


def test_step_without_gain_at_tt_runs_no_feasibility():
    canned = Canned(healthy(inl_tt=0.4, inl=0.6, shift=0.2))
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT, bound=0.7)
    assert outcome.feasible and outcome.reason.startswith("no gain: 0.8000 or more after 2 runs")
    assert feasibility_asked(canned) == []


def test_step_without_gain_at_the_corners_runs_only_the_working_set():
    # 0.4 after tt, 0.8 once the worst corner is in
    canned = Canned(healthy(inl_tt=0.2, inl=0.8, shift=0.2))
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT, bound=0.7)
    assert outcome.feasible and outcome.reason.startswith("no gain: 0.8000")
    assert sorted(feasibility_asked(canned), key=str) == sorted(WORKING, key=str)
    assert len(canned.asked) == FIGURES + len(WORKING)


def test_zero_state_among_the_figures_ends_before_the_other_feasibility_runs():
    results = healthy()
    results[("tempsweep", "tt", (1, -1), None)]["on_state"] = [0]
    canned = Canned(results)
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT, bound=1.0)
    assert not outcome.feasible and "zero state" in outcome.reason
    assert sorted(feasibility_asked(canned), key=str) == sorted(WORKING, key=str)


def test_step_that_passes_the_working_set_runs_every_other_run():
    canned = Canned(healthy(inl_tt=0.4, inl=0.6, shift=0.2))
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT, bound=1.0)
    assert outcome.feasible and outcome.objective == pytest.approx(0.8)
    asked = feasibility_asked(canned)
    assert len(canned.asked) == len(healthy()) and set(asked[:2]) == set(WORKING[:2]) and asked[2] == WORKING[2]


def test_run_out_of_the_working_set_that_fails_joins_it():
    results = healthy()
    broken = ("search_feasible", "tt", (1, -1), 3.6)
    results[broken]["room_m4"] = [0.049]
    canned = Canned(results)
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT, bound=1.0)
    assert not outcome.feasible and outcome.reason.startswith("M4 headroom 0.049 V")
    assert canned.working == WORKING + [broken]
    canned.asked = []
    canned.outcome(POINT, bound=1.0)
    asked = feasibility_asked(canned)
    assert set(asked[:2]) == set(WORKING[:2]) and set(asked[2:]) == {WORKING[2], broken}


def test_first_full_evaluation_sets_the_working_set_by_its_rank():
    seen = {}

    def rank(results):
        seen.update(results)
        return list(reversed(WORKING))

    canned = Canned(healthy(), rank=rank)
    canned.outcome(POINT)
    assert canned.working == list(reversed(WORKING))
    assert len(seen) == FEASIBILITY and all(key[0] == "search_feasible" for key in seen)
    canned.outcome(dict(POINT, w_m2=1.1))
    assert canned.working == list(reversed(WORKING))


@pytest.mark.parametrize("broken", [None, WORKING[2], ("search_feasible", "ff", (-1, 1), 3.0)])
def test_two_and_five_workers_give_the_same_outcome(broken):
    outcomes = []
    for workers in (2, 5):
        results = healthy()
        if broken:
            results[broken]["room_m5"] = [0.0]
        canned = Canned(results, workers=workers)
        canned.working = list(WORKING)
        found = canned.outcome(POINT, bound=1.0)
        outcomes.append((found.feasible, found.objective if found.feasible else found.reason, found.runs,
                         sorted(canned.asked, key=str), canned.working))
    assert outcomes[0] == outcomes[1]


def test_unbounded_evaluation_runs_every_feasibility_run():
    results = healthy()
    results[("search_feasible", "ss", (1, 1), 3.0)]["room_m1"] = [-0.2]
    results[("search_feasible", "fs", (-1, -1), 3.6)]["room_m4"] = [0.0]
    canned = Canned(results)
    canned.working = list(WORKING)
    outcome = canned.outcome(POINT)
    assert len(feasibility_asked(canned)) == FEASIBILITY
    assert outcome.violation == pytest.approx(0.2 + 0.05)


def test_deck_probes_the_bottom_unit_of_m1(tmp_path):
    found = Evaluator(BLOCK, {"M1": ("nfet", 4), "M3": ("nfet", 1)}, lambda fingers: NETLIST, tmp_path)
    deck = found.deck("search_feasible", NETLIST, seed=0)
    units = re.findall(r"(?m)^xM1_(\d+)$", NETLIST)
    assert f"@m.xdut.xm1_{max(int(k) for k in units)}.msky130" in deck
    assert "xm1_1." not in deck or max(int(k) for k in units) == 1


def test_second_nodeset_lowers_vo3_by_0_3_v(tmp_path):
    found = Evaluator(BLOCK, {"M1": ("nfet", 4), "M3": ("nfet", 1)}, lambda fingers: NETLIST, tmp_path)
    first = re.search(r"\bdrop_vo3=([0-9.]+)", found.deck("tempsweep", NETLIST, seed=0))
    second = re.search(r"\bdrop_vo3=([0-9.]+)", found.deck("tempsweep", NETLIST, seed=1))
    assert float(second[1]) - float(first[1]) == pytest.approx(0.3)


def test_second_nodeset_raises_vo3p_by_0_3_v(tmp_path):
    block = resolve("tsense_p")
    found = Evaluator(block, {"M1P": ("pfet", 12), "M3P": ("pfet", 1)}, lambda fingers: NETLIST, tmp_path)
    first = re.search(r"\bseed_vo3p=([0-9.]+)", found.deck("tempsweep", NETLIST, seed=0))
    second = re.search(r"\bseed_vo3p=([0-9.]+)", found.deck("tempsweep", NETLIST, seed=1))
    assert float(second[1]) - float(first[1]) == pytest.approx(0.3)


def test_deck_without_a_vo3_nodeset_fails(tmp_path):
    found = Evaluator(BLOCK, {"M1": ("nfet", 4), "M3": ("nfet", 1)}, lambda fingers: NETLIST, tmp_path)
    with pytest.raises(InputError, match="no .param drop_vo3 of the VO3 nodeset"):
        found.deck("startup", NETLIST, seed=1)


# ------------------------------------------------------------------------------
#  Threshold shifts and sizes
# ------------------------------------------------------------------------------

def test_shift_moves_only_the_gates_of_m1_and_m3():
    text = shifted(BLOCK, NETLIST, 0.0075, -0.0169)
    assert re.search(r"(?m)^xM1_0\n\+ VO3 M1G M1_S1 VSS\s*$", text)
    assert re.search(r"(?m)^xM1_3\n\+ M1_S3 M1G VSS VSS\s*$", text)
    assert re.search(r"(?m)^xM3\n\+ OUT M3G VSS VSS\s*$", text)
    assert re.search(r"(?m)^xM2\n\+ VO2 VO2 OUT OUT\s*$", text)
    assert "Vshift1 VO2 M1G 0.007500" in text and "Vshift3 OUT M3G -0.016900" in text
    assert text.index("Vshift1") < text.upper().index(".ENDS")


def test_sigma_by_hand():
    # 8.9 mV um over sqrt(0.42 x 15 x 2) and sqrt(1.0 x 2.5); 13.1 mV um over sqrt(0.42 x 5 x 12)
    assert sigma("nfet", 0.42, 15, 2) == pytest.approx(AVT["nfet"] / math.sqrt(12.6), rel=1e-12)
    assert sigma("nfet", 1.0, 2.5) == pytest.approx(5.629e-3, rel=1e-3)
    assert sigma("pfet", 0.42, 5, 12) == pytest.approx(2.610e-3, rel=1e-3)


def test_shift_follows_the_evaluated_sizes(tmp_path):
    """Second simulation: the gate shifts that ngspice applies in one session at two
    widths of M3, against 3 A_VT / sqrt(W L) by hand, M1's with its four units counted."""
    from lirtas.session import Session
    found = Evaluator(BLOCK, {"M1": ("nfet", 4), "M3": ("nfet", 1)}, lambda fingers: NETLIST, tmp_path)
    found.session((8, 2), "current", "tt", shift=(+1, -1))
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\nVdd vdd 0 {vdd}\nXdut vdd 0 out tsense_n\n.control\nop\n"
                    "let dv1 = v(xdut.vo2) - v(xdut.m1g)\nlet dv3 = v(out) - v(xdut.m3g)\nprint dv1 dv3\n.endc\n")
    with Session("tt", deck, netlist=tmp_path / "a8b2_current_tt_+1-1.spice", folder=tmp_path / "probe") as session:
        narrow = session.evaluate({"w_m3": 1.0, "l_m3": 2.5})
        narrow_key = session.cache_text()
        wide = session.evaluate({"w_m3": 4.0, "l_m3": 2.5})
        wide_key = session.cache_text()
    # M1: +3 x 8.9 mV um / sqrt(0.42 x 15 x 4) = +5.319 mV, the same at both widths of M3
    assert narrow["dv1"][-1] == pytest.approx(5.319e-3, rel=1e-3)
    assert wide["dv1"][-1] == pytest.approx(5.319e-3, rel=1e-3)
    # M3: -3 x 8.9 mV um / sqrt(1.0 x 2.5) = -16.887 mV, and over sqrt(4.0 x 2.5) -8.443 mV
    assert narrow["dv3"][-1] == pytest.approx(-16.887e-3, rel=1e-3)
    assert wide["dv3"][-1] == pytest.approx(-8.443e-3, rel=1e-3)
    # the cache key holds the shift's expression and the sizes it is taken at
    assert narrow_key != wide_key
    assert "Vshift3 OUT M3G {-3*0.0089/sqrt(w_m3*l_m3*1)}" in wide_key and "w_m3=4" in wide_key


def test_shift_expression_of_block_b():
    assert shift_expression("pfet", "M1P", 12, 1) == "{3*0.0131/sqrt(w_m1p*l_m1p*12)}"


@pytest.mark.parametrize("kind, sign, series, field", [("nokit", 1, 1, "'nokit'"), ("nfet", 0, 1, "sign 0"),
                                                       ("nfet", 1, 0, "series units 0")])
def test_shift_expression_of_bad_input_fails(kind, sign, series, field):
    with pytest.raises(InputError, match=field):
        shift_expression(kind, "M3", series, sign)


def test_sigma_of_an_unknown_type_fails():
    with pytest.raises(InputError, match="'nokit' has no Pelgrom coefficient"):
        sigma("nokit", 1.0, 1.0)


@pytest.mark.parametrize("kind, w, l", [("nfet", 0.42, 15), ("pfet", 0.42, 5), ("pfet", 5.0, 2.5)])
def test_pelgrom_coefficient_against_the_kit(kind, w, l):
    """Second simulation: sigma of Vth over 100 instances of the kit's tt_mm section."""
    import statistics
    from lirtas import spice
    count = 100
    model = f"sky130_fd_pr__{kind}_g5v0d10v5"
    sign = -1 if kind == "pfet" else 1
    lines = [f"* pelgrom\n{spice.header('tt', 27, seed=7)}", f"Vg g 0 {sign * 1.5}", f"Vd d 0 {sign * 0.1}"]
    lines += [f"X{k} d g 0 0 {model} w={w} l={l}" for k in range(count)]
    lines += [".control", "op"] + [f"let v{k} = @m.x{k}.m{model}[vth]" for k in range(count)]
    lines += ["print " + " ".join(f"v{k}" for k in range(first, first + 10)) for first in range(0, count, 10)]
    values = spice.values(spice.run("\n".join(lines + [".endc", ".end", ""])))
    spread = statistics.stdev(values[f"v{k}"][-1] for k in range(count))
    assert spread == pytest.approx(sigma(kind, w, l), rel=0.02)


def test_table_text_sets_the_searched_sizes():
    start = (ROOT / "blocks/tsense_n/start.toml").read_text()
    point = {"w_m2": 1.25, "w_m3": 0.9, "l_m2": 3.0, "l_m3": 2.0, "w_m4": 2.5, "a": 3}
    text = table_text(BLOCK, start, point)
    assert re.search(r"\[device\.M2\]\ntype += \"nfet\"\nw += 1\.25\nl += 3\.0", text)
    assert re.search(r"\[device\.M4\]\ntype += \"pfet\"\nw += 2\.5\nl += 4\.0\nfingers = 3", text)
    assert re.search(r"\[device\.M4C\]\ntype += \"pfet\"\nw += 8\.0\nl += 4\.0\nfingers = 3", text)
    assert re.search(r"\[device\.M5\]\ntype += \"pfet\"\nw += 2\.5\nl += 4\.0\nfingers = 2", text)


# ------------------------------------------------------------------------------
#  On the circuit
# ------------------------------------------------------------------------------

# A searched point of block A, from the search of 2026-12-24 made before the engine moved
# VBP with temperature; a wider bias diode MBP lifts VBP and takes headroom from M4 and
# M5, first at sf.
SEARCHED = dict(w_m2=2.625, w_m3=0.61, a=8, w_m4=7.11, w_m4c=5.27, w_mbp=1.275, l_m2=2.5, l_m3=2.5)


@pytest.fixture(scope="module")
def circuit(tmp_path_factory):
    from lirtas.sizer import evaluator, point_of

    found, devices, _ = evaluator(BLOCK, tmp_path_factory.mktemp("search"), workers=2)
    yield lambda **changes: found.outcome(point_of(BLOCK, devices, **dict(SEARCHED, **changes)))
    found.close()


def test_circuit_searched_point_is_feasible(circuit):
    outcome = circuit()
    assert outcome.feasible and outcome.objective < 1.0


def test_circuit_point_that_fails_only_at_sf(circuit):
    """O3: MBP of 1.35 um fails at sf alone, with and without a shift, and holds the
    other four corners."""
    outcome = circuit(w_mbp=1.35)
    assert not outcome.feasible
    assert any("at sf, 3 V" in reason and "shift" not in reason for reason in outcome.reasons)
    assert all(" at sf, " in reason for reason in outcome.reasons)


def test_circuit_point_that_fails_only_under_a_shift(circuit):
    """B3: MBP of 1.29 um holds every corner unshifted, and leaves M4 0.049 V at sf,
    3.0 V, -20 C only with M1 and M3 both 3 sigma low."""
    outcome = circuit(w_mbp=1.29)
    assert not outcome.feasible
    assert outcome.reason.startswith("M4 headroom") and "shift (-1, -1)" in outcome.reason
    assert len(outcome.reasons) == 1


# ------------------------------------------------------------------------------
#  Feasibility figures against the op report
# ------------------------------------------------------------------------------

def search_deck(block, netlist_text, folder):
    """The search's feasibility deck as the evaluator writes it for this netlist."""
    found = Evaluator(block, {}, lambda fingers: netlist_text, folder)
    deck = folder / "search_feasible.sp"
    deck.write_text(found.deck("search_feasible", netlist_text, seed=0))
    return deck


def test_startup_share_against_the_op_report(tmp_path):
    """Second simulation: block A's searched point with MSN at 0.42 um and M3 3 sigma
    strong feeds 6.7 % of I2 at sf, 3.6 V; the sweep's largest share, at 125 C, against
    MSI over M3 in the op report at 125 C."""
    from lirtas import spice
    from lirtas.oppoint import branches, measure, netlisted
    table = tmp_path / "msn_narrow.toml"
    text = (ROOT / "blocks/tsense_n/sizes.toml").read_text()
    table.write_text(re.sub(r"(\[device\.MSN\]\ntype += \"nfet\"\nw += )[0-9.]+", r"\g<1>0.42", text))
    devices = load(table, BLOCK)
    m1, m3 = devices["M1"], devices["M3"]
    netlist = shifted(BLOCK, netlisted(BLOCK, table),
                      3 * sigma("nfet", m1.w, m1.l, m1.series), -3 * sigma("nfet", m3.w, m3.l))
    cell = tmp_path / "tsense_n.spice"
    cell.write_text(netlist)
    figures = spice.run_bench(search_deck(BLOCK, netlist, tmp_path), cell, "sf", 27, 3.6)
    share = figures["startup_share"][-1]
    # the largest over the 30 points of the sweep, not the last operating point alone
    assert figures["share_points"][-1] == 30
    nodes, result = measure(BLOCK, "sf", 125, 3.6, sizes=table, netlist=netlist)
    current = branches(BLOCK, nodes, result)
    assert share > 0.01
    assert share == pytest.approx(current["injector"] / current["i2"], rel=0.05)


def test_vo2p_room_against_the_op_report(tmp_path):
    """Second simulation: block B's room_vo2p at sf, -20 C, 3.0 V plus its 0.1 V against
    VO2P - VDSAT4 - VDSAT4C of the op report."""
    from lirtas import spice
    from lirtas.oppoint import judge as budgets, measure
    block = resolve("tsense_p")
    netlist = block.netlist.read_text()
    figures = spice.run_bench(search_deck(block, netlist, tmp_path), block.netlist, "sf", 27, 3.0)
    room = figures["room_vo2p"][-1]
    assert figures["share_points"][-1] == 30
    nodes, result = measure(block, "sf", -20, 3.0)
    checks = {check: value for check, value, _, _ in budgets(block, nodes, result, 3.0)}
    assert room + 0.1 == pytest.approx(checks["VO2P - VDSAT4 - VDSAT4C"], abs=2e-3)
