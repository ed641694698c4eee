# ==============================================================================
#  test_oppoint.py    operating point report and its budgets
# ==============================================================================

import pytest

from lirtas import InputError, spice
from lirtas import oppoint, squarelaw
from lirtas.oppoint import SATURATION_MARGIN, Unit, ZeroState, branches, judge, measure, on_state, parse
from lirtas.topology import resolve

BLOCK = resolve("tsense_n")
NODES = {"idd": -2.0e-6, "vo1": 0.95, "vo2": 1.9, "vo3": 2.1, "vbias": 1.7, "x4": 2.9}


def units(**changes):
    """A consistent operating point; each change replaces one unit. ngspice prints pfet voltages positive."""
    table = {
        "M1_0":  Unit("M1_0",  "nfet", 7e-7, 1.7, 1.8, 0.9, 0.6),
        "M1_1":  Unit("M1_1",  "nfet", 7e-7, 1.9, 0.3, 0.8, 0.8),
        "M2":    Unit("M2",    "nfet", 7e-7, 0.95, 0.95, 0.8, 0.15),
        "M3":    Unit("M3",    "nfet", 7e-7, 0.95, 0.95, 0.8, 0.15),
        "M4":    Unit("M4",    "pfet", -7e-7, 1.2, 0.4, 1.0, 0.2),
        "M5":    Unit("M5",    "pfet", -7e-7, 1.2, 0.4, 1.0, 0.2),
        "M4C":   Unit("M4C",   "pfet", -7e-7, 1.2, 0.9, 1.1, 0.15),
        "M5C":   Unit("M5C",   "pfet", -7e-7, 1.2, 0.8, 1.1, 0.15),
        "MBN_0": Unit("MBN_0", "nfet", 1.7e-7, 1.3, 1.3, 1.0, 0.3),
        "MSI":   Unit("MSI",   "nfet", 1e-13, -1.9, 1.4, 1.3, 0.05),
        "MSP_0": Unit("MSP_0", "pfet", -2e-8, 1.2, 3.0, 1.0, 0.2),
    }
    table.update(changes)
    return list(table.values())


def verdicts(result, nodes=NODES, block=BLOCK, vdd=3.3, at=None):
    return {check: passed for check, _, _, passed in judge(block, nodes, result, vdd, at)}


def test_consistent_point_meets_every_budget():
    assert all(passed is not False for passed in verdicts(units()).values())


@pytest.mark.parametrize("vds, met", [(0.2 + SATURATION_MARGIN - 0.001, False), (0.2 + SATURATION_MARGIN + 0.001, True)])
def test_saturation_margin_edge(vds, met):
    result = units(M4=Unit("M4", "pfet", -7e-7, 1.2, vds, 1.0, 0.2))
    assert verdicts(result)["M4 VDS - VDSAT"] is met


@pytest.mark.parametrize("vo3, met", [(1.9 + 0.2 - 0.001, False), (1.9 + 0.2 + 0.001, True)])
def test_m1_headroom_edge(vo3, met):
    # bottom unit overdrive is 1.9 - 0.8 = 1.1 V, so VO3 must reach 1.3 V
    nodes = NODES | {"vo3": vo3 - 0.8}
    assert verdicts(units(), nodes)["M1 VDS - (Vov1 + 0.2 V)"] is met


def test_m1_headroom_uses_bottom_unit_in_either_order():
    weak_top = units(M1_0=Unit("M1_0", "nfet", 7e-7, 1.7, 1.8, 0.9, 0.6))
    swapped = units(M1_0=Unit("M1_0", "nfet", 7e-7, 1.9, 0.3, 0.8, 0.8), M1_1=Unit("M1_1", "nfet", 7e-7, 1.7, 1.8, 0.9, 0.6))
    nodes = NODES | {"vo3": 1.25}
    assert verdicts(weak_top, nodes)["M1 VDS - (Vov1 + 0.2 V)"] is False
    assert verdicts(swapped, nodes)["M1 VDS - (Vov1 + 0.2 V)"] is True


@pytest.mark.parametrize("vgs, met", [(0.8 + 0.099, False), (0.8 + 0.101, True)])
def test_strong_inversion_edge(vgs, met):
    result = units(M3=Unit("M3", "nfet", 7e-7, vgs, vgs, 0.8, 0.15))
    assert verdicts(result)["M3 VGS - Vth"] is met


@pytest.mark.parametrize("leak, met", [(0.7e-9 * 1.01, False), (0.7e-9 * 0.99, True)])
def test_injector_leakage_edge(leak, met):
    result = units(MSI=Unit("MSI", "nfet", leak, -1.9, 1.4, 1.3, 0.05))
    assert verdicts(result)["MSI current / I2"] is met


def test_missing_value_fails():
    found = [("M3", "nfet", 1.0, 2.5, "OUT", "OUT", "VSS", "VSS")]
    log = "idd = -1e-6\nvo1 = 0.9\nvo2 = 1.8\nvo3 = 2.0\nvbias = 1.6\nx4 = 2.9\nm3.id = 1e-6\nm3.vgs = 0.9\nm3.vds = 0.9\nm3.vth = 0.8\n"
    with pytest.raises(spice.SimulationError, match="m3.vdsat"):
        parse(log, found)
    with pytest.raises(spice.SimulationError, match="m3.vdsat"):
        parse(log + "m3.vdsat = garbled\n", found)


def test_wrong_process_fails():
    with pytest.raises(InputError, match="nokit"):
        measure(BLOCK, "nokit", 27, 3.3)


def test_report_agrees_with_a_second_simulation(root):
    """Branch currents and node voltages against the current bench, a separate deck."""
    nodes, result = measure(BLOCK, "tt", 27, 3.3)
    current = branches(BLOCK, nodes, result)
    deck = root / "tests/cases/current_nodes.sp"
    second = spice.run_bench(deck, root / "blocks/tsense_n/tsense_n.spice", "tt", 27, 3.3)
    total = current["i1"] + current["i2"] + current["bias"] + current["startup"] + current["injector"]
    assert total == pytest.approx(second["idd"][0], rel=1e-3)
    # VGS and VDS are the intrinsic ones, inside the source and drain resistance
    by_name = {unit.name: unit for unit in result}
    assert by_name["M3"].vgs == pytest.approx(second["out"][0], abs=1e-3)
    assert by_name["M4_0"].vds == pytest.approx(3.3 - second["x4"][0], abs=1e-3)
    assert by_name["M2"].vgs == pytest.approx(second["vo2"][0] - second["out"][0], abs=1e-3)


# ------------------------------------------------------------------------------
#  Mirror fingers
# ------------------------------------------------------------------------------

def fingered(first, second):
    """M4 as two fingers with VDS first and second; VDSAT 0.2 V."""
    result = [unit for unit in units() if unit.name != "M4"]
    return result + [Unit("M4_0", "pfet", -3.5e-7, 1.2, first, 1.0, 0.2),
                     Unit("M4_1", "pfet", -3.5e-7, 1.2, second, 1.0, 0.2)]


@pytest.mark.parametrize("first, second", [(0.24, 0.40), (0.40, 0.24)])
def test_margin_is_the_least_finger_in_either_order(first, second):
    checks = {check: (value, passed) for check, value, _, passed in judge(BLOCK, NODES, fingered(first, second), 3.3)}
    value, passed = checks["M4 VDS - VDSAT"]
    assert value == pytest.approx(0.04)
    assert passed is False


def test_device_without_units_fails():
    result = [unit for unit in units() if unit.name != "M5"]
    with pytest.raises(spice.SimulationError, match="no unit of M5"):
        judge(BLOCK, NODES, result, 3.3)


def test_ratio_table_measures_its_own_netlist(root):
    """At 2:1 the mirror copies I1 twice into I2, as four fingers against two."""
    nodes, result = measure(BLOCK, "tt", 27, 3.3, sizes=root / "tests/cases/mirror_2_1.toml")
    current = branches(BLOCK, nodes, result)
    assert current["i2"] / current["i1"] == pytest.approx(2.0, rel=0.03)
    fingers = [unit for unit in result if unit.name.startswith("M4_")]
    assert len(fingers) == 4
    assert sum(abs(unit.id) for unit in fingers) == pytest.approx(current["i2"], rel=1e-5)


def test_garbled_ratio_table_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('block = "tsense_n"\n[device.M4\n')
    with pytest.raises(InputError, match="not valid TOML"):
        measure(BLOCK, "tt", 27, 3.3, sizes=bad)


# ------------------------------------------------------------------------------
#  Block B budgets
# ------------------------------------------------------------------------------

BLOCK_B = resolve("tsense_p")
NODES_B = {"idd": -0.86e-6, "vo1": 2.19, "vo2": 1.1, "vo3": 0.8, "vbias": 1.09, "x4": 0.2}
FF_HOT = ("ff", 100.0, 3.6)


def units_b(**changes):
    """A consistent block B point; pfet voltages as ngspice prints them, positive."""
    table = {
        "M1P_0":  Unit("M1P_0",  "pfet", -1.6e-7, 2.2, 2.0, 1.0, 0.9),
        "M1P_11": Unit("M1P_11", "pfet", -1.6e-7, 2.2, 0.02, 1.0, 0.9),
        "M2P":    Unit("M2P",    "pfet", -6.4e-7, 1.09, 1.09, 1.03, 0.1),
        "M3P":    Unit("M3P",    "pfet", -6.4e-7, 1.11, 1.11, 1.0, 0.1),
        "M4N_0":  Unit("M4N_0",  "nfet", 1.6e-7, 0.8, 0.2, 0.7, 0.06),
        "M5N":    Unit("M5N",    "nfet", 1.6e-7, 0.8, 0.2, 0.7, 0.06),
        "M4NC_0": Unit("M4NC_0", "nfet", 1.6e-7, 0.89, 0.9, 0.75, 0.06),
        "M5NC":   Unit("M5NC",   "nfet", 1.6e-7, 0.89, 0.6, 0.75, 0.06),
        "MBP_0":  Unit("MBP_0",  "pfet", -4e-8, 2.2, 2.0, 1.0, 0.9),
        "MSI":    Unit("MSI",    "pfet", 1e-30, -2.2, 1.1, 1.1, 0.05),
        "MSN_0":  Unit("MSN_0",  "nfet", 2e-8, 1.1, 3.0, 0.7, 0.1),
    }
    table.update(changes)
    return list(table.values())


def test_block_b_point_meets_every_budget():
    assert all(passed is not False for passed in verdicts(units_b(), NODES_B, BLOCK_B).values())


@pytest.mark.parametrize("vo2p, met", [(0.06 + 0.06 + 0.1 - 0.001, False), (0.06 + 0.06 + 0.1 + 0.001, True)])
def test_vo2p_room_edge(vo2p, met):
    assert verdicts(units_b(), NODES_B | {"vo2": vo2p}, BLOCK_B)["VO2P - VDSAT4 - VDSAT4C"] is met


def test_vo2p_room_takes_the_largest_vdsat_of_the_fingers_in_either_order():
    wide = Unit("M4N_1", "nfet", 1.6e-7, 0.8, 0.2, 0.7, 0.09)
    for first, second in ((units_b()[4], wide), (wide, units_b()[4])):
        result = [unit for unit in units_b() if unit.name != "M4N_0"] + [first, second]
        checks = {check: value for check, value, _, _ in judge(BLOCK_B, NODES_B | {"vo2": 0.3}, result, 3.3)}
        assert checks["VO2P - VDSAT4 - VDSAT4C"] == pytest.approx(0.3 - 0.09 - 0.06)


@pytest.mark.parametrize("level, met", [(-0.051, False), (-0.049, True), (0.149, True), (0.151, False)])
def test_block_b_inversion_window_edges(level, met):
    result = units_b(M3P=Unit("M3P", "pfet", -6.4e-7, 1.0 + level, 1.0 + level, 1.0, 0.1))
    assert verdicts(result, NODES_B, BLOCK_B)["M3P VGS - Vth"] is met


def test_block_a_inversion_has_no_upper_limit():
    result = units(M3=Unit("M3", "nfet", 7e-7, 1.8, 1.8, 0.8, 0.15))
    assert verdicts(result)["M3 VGS - Vth"] is True


def bulk_check(result, at=FF_HOT):
    return next((check, value, passed) for check, value, _, passed in judge(BLOCK_B, NODES_B, result, 3.6, at)
                if check.startswith("bulk current"))


@pytest.mark.parametrize("share, met", [(0.99e-3, True), (1.01e-3, False)])
def test_bulk_current_edge(share, met):
    result = units_b(M1P_0=Unit("M1P_0", "pfet", -1.6e-7, 2.2, 2.0, 1.0, 0.9, isub=share * 1.6e-7))
    _, value, passed = bulk_check(result)
    assert value == pytest.approx(share)
    assert passed is met


def test_bulk_current_takes_the_worst_unit_in_either_order():
    high = Unit("M1P_0", "pfet", -1.6e-7, 2.2, 2.0, 1.0, 0.9, isub=3e-10)
    low = Unit("MBP_0", "pfet", -4e-8, 2.2, 2.0, 1.0, 0.9, ibd=-2e-11)
    for first, second in ((high, low), (low, high)):
        result = [unit for unit in units_b() if unit.name not in ("M1P_0", "MBP_0")] + [first, second]
        check, value, passed = bulk_check(result)
        assert check.endswith("M1P_0") and value == pytest.approx(3e-10 / 1.6e-7) and passed is False


def test_bulk_current_skips_low_vds_off_units_and_the_injector():
    result = units_b(M1P_11=Unit("M1P_11", "pfet", -1.6e-7, 2.2, 1.4, 1.0, 0.9, isub=1e-8),
                     MSN_0=Unit("MSN_0", "nfet", 0.9e-9, 1.1, 3.0, 0.7, 0.1, isub=1e-10),
                     MSI=Unit("MSI", "pfet", 1e-30, -2.2, 2.1, 1.1, 0.05, ibd=1e-12))
    assert bulk_check(result)[2] is True


def test_bulk_current_is_judged_only_at_ff_hot_high_supply():
    result = units_b(M1P_0=Unit("M1P_0", "pfet", -1.6e-7, 2.2, 2.0, 1.0, 0.9, isub=1e-9))
    assert bulk_check(result)[2] is False
    assert bulk_check(result, ("ff", 100.0, 3.0))[2] is None
    assert bulk_check(result, ("fs", 100.0, 3.6))[2] is None


@pytest.mark.parametrize("total, met", [(2.99e-6, True), (3.01e-6, False)])
def test_supply_current_edge(total, met):
    found = verdicts(units_b(), NODES_B | {"idd": -total}, BLOCK_B, at=("tt", 27.0, 3.3))
    assert found["supply current"] is met
    assert verdicts(units_b(), NODES_B | {"idd": -total}, BLOCK_B, at=("ss", 27.0, 3.3))["supply current"] is None


@pytest.mark.parametrize("vo3p, on", [(0.29, False), (0.31, True)])
def test_block_b_on_state_holds_vo3p(vo3p, on):
    nodes = NODES_B | {"vo3": vo3p, "vo1": 3.0}
    if on:
        on_state(BLOCK_B, nodes, 3.3, "here")
    else:
        with pytest.raises(ZeroState, match="VO3P 0.2900 V"):
            on_state(BLOCK_B, nodes, 3.3, "here")


@pytest.mark.parametrize("idd, on", [(19e-9, False), (21e-9, True)])
def test_block_b_on_state_current_floor(idd, on):
    nodes = NODES_B | {"idd": -idd}
    if on:
        on_state(BLOCK_B, nodes, 3.3, "here")
    else:
        with pytest.raises(ZeroState):
            on_state(BLOCK_B, nodes, 3.3, "here")


def test_block_b_seeds_from_stage_1_within_its_bound():
    nodes, _ = measure(BLOCK_B, "sf", -20, 3.0)
    assert nodes["seeded"] == "stage 1"
    assert max(abs(value) for value in nodes["seed_error"].values()) <= oppoint.SEED_BOUND["p"]


def test_block_b_falls_back_to_the_bench_seeds_past_its_bound(monkeypatch):
    real = squarelaw.stage1

    def off(*args, **kwargs):
        fits, solution = real(*args, **kwargs)
        solution.vo2 += 0.06
        return fits, solution

    monkeypatch.setattr(squarelaw, "stage1", off)
    nodes, _ = measure(BLOCK_B, "sf", -20, 3.0)
    assert nodes["seeded"] == "bench"
    assert nodes["seed_error"]["vo2"] > oppoint.SEED_BOUND["p"]


def test_bench_seeds_need_the_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(oppoint, "ROOT", tmp_path)
    with pytest.raises(InputError, match="tempsweep.sp: no such deck"):
        oppoint.bench_seeds(BLOCK_B)


def test_block_b_branches_by_hand():
    """I2 = 4 I1 through the 4:1 mirror, the bias copy I1 times the units of M1P over
    those of MBP (12 over 24, a half), and the supply current the sum of the branches
    and of the drain-to-bulk currents, M3P's impact ionisation at the sized point."""
    from lirtas.sizes import load
    devices = load(BLOCK_B.table, BLOCK_B)
    nodes, result = measure(BLOCK_B, "tt", 27, 3.3)
    current = branches(BLOCK_B, nodes, result)
    assert current["i2"] / current["i1"] == pytest.approx(4.0, rel=0.01)
    assert devices["M1P"].series / devices["MBP"].series == 0.5
    assert current["bias"] / current["i1"] == pytest.approx(0.5, rel=0.02)
    total = current["i1"] + current["i2"] + current["bias"] + current["startup"] + current["injector"]
    total += sum(abs(unit.isub) for unit in result)
    assert total == pytest.approx(current["total"], rel=1e-4)


def test_block_a_bulk_current_at_ff_hot():
    """The bulk-current budget of the plan holds for every device of both blocks;
    block A's start-up holder MSP took 3.4 % in units of 20 um."""
    nodes, result = measure(BLOCK, "ff", 100, 3.6)
    check, value, _, passed = next(row for row in judge(BLOCK, nodes, result, 3.6, FF_HOT)
                                   if row[0].startswith("bulk current"))
    assert passed, f"{check} {value:.3g}"


# ------------------------------------------------------------------------------
#  Cascode bias a step either side, in the same run
# ------------------------------------------------------------------------------

def test_bias_either_side_equals_the_ops_run_apart():
    from lirtas.oppoint import measure
    block = resolve("tsense_n")
    nodes, _ = measure(block, "tt", 40.0, 3.3, also=(39.0, 41.0))
    apart = [measure(block, "tt", temp, 3.3)[0]["vbias"] for temp in (39.0, 41.0)]
    # within the op's convergence, tens of nV on block A
    assert nodes["vbias_at"] == pytest.approx(apart, abs=1e-7)
    assert nodes["vbias_at"][0] != nodes["vbias_at"][1]


def test_op_without_the_bias_at_a_second_temperature_fails(monkeypatch):
    from lirtas import spice
    from lirtas.oppoint import measure
    real = spice.run

    def cut(text, folder=None, minutes=10):
        return "\n".join(line for line in real(text, folder, minutes).split("\n")
                         if not line.startswith("vbias_at_1"))

    monkeypatch.setattr(spice, "run", cut)
    with pytest.raises(spice.SimulationError, match="no cascode bias at"):
        measure(resolve("tsense_n"), "tt", 40.0, 3.3, also=(39.0, 41.0))


def test_op_report_prints_ten_digits(tmp_path):
    # echo gave six, and the cascode bias's curvature fell into steps of 1e-5 V/C2
    import re
    from lirtas.oppoint import measure
    measure(resolve("tsense_n"), "tt", 40.0, 3.3, folder=tmp_path, also=(39.0, 41.0))
    log = (tmp_path / "run.log").read_text()
    printed = re.findall(r"^(vbias_at_\d|vo1|vo2|vo3|vbias|idd|m2\.gm) += +(\S+)", log, re.M)
    assert {name for name, _ in printed} >= {"vbias_at_0", "vbias_at_1", "vo1", "vo2", "vo3", "vbias", "idd", "m2.gm"}
    for name, value in printed:
        mantissa = re.sub(r"[eE].*$", "", value).lstrip("-+").replace(".", "")
        assert len(mantissa) >= 10, f"{name} printed as {value}"
