# ==============================================================================
#  test_oppoint.py    operating point report and its budgets
# ==============================================================================

import pytest

from lirtas import InputError, spice
from lirtas.oppoint import SATURATION_MARGIN, Unit, branches, judge, measure, parse

NODES = {"idd": -2.0e-6, "out": 0.95, "vo2": 1.9, "vo3": 2.1, "vbp": 1.7, "x4": 2.9}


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


def verdicts(result, nodes=NODES):
    return {check: passed for check, _, _, passed in judge(nodes, result)}


def test_consistent_point_meets_every_budget():
    assert all(verdicts(units()).values())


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
    log = "idd = -1e-6\nout = 0.9\nvo2 = 1.8\nvo3 = 2.0\nvbp = 1.6\nx4 = 2.9\nm3.id = 1e-6\nm3.vgs = 0.9\nm3.vds = 0.9\nm3.vth = 0.8\n"
    with pytest.raises(spice.SimulationError, match="m3.vdsat"):
        parse(log, found)
    with pytest.raises(spice.SimulationError, match="m3.vdsat"):
        parse(log + "m3.vdsat = garbled\n", found)


def test_wrong_process_fails():
    with pytest.raises(InputError, match="nokit"):
        measure("tsense_n", "nokit", 27, 3.3)


def test_report_agrees_with_a_second_simulation(root):
    """Branch currents and node voltages against the current bench, a separate deck."""
    nodes, result = measure("tsense_n", "tt", 27, 3.3)
    current = branches(nodes, result)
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
    checks = {check: (value, passed) for check, value, _, passed in judge(NODES, fingered(first, second))}
    value, passed = checks["M4 VDS - VDSAT"]
    assert value == pytest.approx(0.04)
    assert passed is False


def test_device_without_units_fails():
    result = [unit for unit in units() if unit.name != "M5"]
    with pytest.raises(spice.SimulationError, match="no unit of M5"):
        judge(NODES, result)


def test_ratio_table_measures_its_own_netlist(root):
    """At 2:1 the mirror copies I1 twice into I2, as four fingers against two."""
    nodes, result = measure("tsense_n", "tt", 27, 3.3, sizes=root / "tests/cases/mirror_2_1.toml")
    current = branches(nodes, result)
    assert current["i2"] / current["i1"] == pytest.approx(2.0, rel=0.03)
    fingers = [unit for unit in result if unit.name.startswith("M4_")]
    assert len(fingers) == 4
    assert sum(abs(unit.id) for unit in fingers) == pytest.approx(current["i2"], rel=1e-5)


def test_garbled_ratio_table_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('block = "tsense_n"\n[device.M4\n')
    with pytest.raises(InputError, match="not valid TOML"):
        measure("tsense_n", "tt", 27, 3.3, sizes=bad)
