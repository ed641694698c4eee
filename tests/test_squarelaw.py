# ==============================================================================
#  test_squarelaw.py    stage 1 fits, solver and seeds
# ==============================================================================

import math
import re

import numpy as np
import pytest

from lirtas import ROOT, InputError, spice
from lirtas.cli import main
from lirtas.oppoint import ZeroState, measure, netlisted
from lirtas.sizes import load
from lirtas.squarelaw import (Fit, FitError, NoOnState, fit, nodeset, read_table, solve, stage1)
from lirtas.topology import resolve

START = ROOT / "blocks/tsense_n/start.toml"
BLOCK = resolve("tsense_n")


def device(name, kind, vth, k, lam=0.0):
    """A fitted device of W/L 1 with the given k = mu Cox W / (2 L)."""
    return Fit(name, kind, vth, 2 * k, lam, 1.0, 0.0, 0)


def hand_fits(k1=1e-6, lam3=0.0):
    # s1 = 1000, s2 = s3 = 250, so sqrt(I1) (1000 - 500) = 0.8 V
    return {"M1": device("M1", "nfet", 0.8, k1),
            "M2": device("M2", "nfet", 0.8, 16e-6),
            "M3": device("M3", "nfet", 0.8, 16e-6, lam3),
            "M4": device("M4", "pfet", 0.9, 5e-6)}


# ------------------------------------------------------------------------------
#  Solver on a case solved by hand
# ------------------------------------------------------------------------------

def test_solver_on_the_hand_case():
    # I1 = 2.56 uA, VO2 = 0.8 + 1.6, VO1 = 0.8 + 0.4, VO3 = 3.3 - 0.9 - sqrt(2.56e-6 / 10e-6)
    point = solve(hand_fits(), (2, 2), 3.3)
    assert point.i1 == pytest.approx(2.56e-6, rel=1e-9)
    assert point.i2 == pytest.approx(2.56e-6, rel=1e-9)
    assert point.vo2 == pytest.approx(2.4, abs=1e-9)
    assert point.vo1 == pytest.approx(1.2, abs=1e-9)
    assert point.vo3 == pytest.approx(3.3 - 0.9 - math.sqrt(2.56e-6 / 10e-6), abs=1e-9)


def test_factor_two_moves_the_answer_past_the_tolerance():
    doubled = solve(hand_fits(k1=2e-6), (2, 2), 3.3)
    assert abs(doubled.vo2 - 2.4) > 1e-3


def test_mirror_ratio_scales_i2():
    # M = 2: sqrt(I1) (1000 - sqrt(2) 500) = 0.8 V
    point = solve(hand_fits(), (4, 2), 3.3)
    x = 0.8 / (1000 - math.sqrt(2) * 500)
    assert point.i1 == pytest.approx(x * x, rel=1e-9)
    assert point.i2 == pytest.approx(2 * x * x, rel=1e-9)


@pytest.mark.parametrize("lam", [0.05, -0.05])
def test_lambda_of_m3_against_a_second_evaluation(lam):
    fits = hand_fits(lam3=lam)
    point = solve(fits, (2, 2), 3.3)
    # M3's own square law at the solution, with VDS = VO1
    assert float(fits["M3"].current(point.vo1, point.vo1)) == pytest.approx(point.i2, rel=1e-9)
    assert float(fits["M1"].current(point.vo2, point.vo3)) == pytest.approx(point.i1, rel=1e-9)
    # the sign of lambda moves VO1 the expected way, by more than 1 mV
    assert (point.vo1 - 1.2) * lam < 0 and abs(point.vo1 - 1.2) > 1e-3


def test_weak_m1_has_no_on_state():
    # s1 = 250 against m (s2 + s3) = 500
    with pytest.raises(NoOnState, match="no non-zero operating point"):
        solve(hand_fits(k1=16e-6), (2, 2), 3.3)


# ------------------------------------------------------------------------------
#  Fit
# ------------------------------------------------------------------------------

def synthetic(vth=0.8, mu_cox=80e-6, lam=0.03, w_over_l=0.5):
    vgs = np.tile(np.arange(0.4, 3.3, 0.01), 5)
    vds = np.repeat([0.6, 1.2, 1.8, 2.4, 3.0], len(vgs) // 5)
    current = mu_cox * w_over_l / 2 * np.maximum(vgs - vth, 0) ** 2 * (1 + lam * vds)
    return vgs, vds, current + 1e-15


def test_fit_recovers_a_square_law():
    found = fit("M3", "nfet", 0.5, *synthetic(), (0.5e-6, 5e-6))
    assert found.vth == pytest.approx(0.8, abs=1e-4)
    assert found.mu_cox == pytest.approx(80e-6, rel=1e-3)
    assert found.lam == pytest.approx(0.03, abs=1e-4)
    assert found.error < 1e-3


def test_fit_window_without_points_fails():
    with pytest.raises(FitError, match="fewer than six"):
        fit("M3", "nfet", 0.5, *synthetic(), (1.0, 2.0))


def test_sweep_table_without_its_column_fails(tmp_path):
    path = tmp_path / "nfet.txt"
    path.write_text("v-sweep i(vm1)\n0.4 1e-9\n")
    with pytest.raises(spice.SimulationError, match=re.escape("no column i(vm2)")):
        read_table(path, ["m2"])


def test_garbled_sweep_table_fails(tmp_path):
    path = tmp_path / "nfet.txt"
    path.write_text("v-sweep i(vm1)\n0.4 garbled\n")
    with pytest.raises(spice.SimulationError, match="does not parse"):
        read_table(path, ["m1"])


def test_missing_sweep_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no"):
        read_table(tmp_path / "nfet.txt", ["m1"])


# ------------------------------------------------------------------------------
#  Against ngspice
# ------------------------------------------------------------------------------

def test_stage1_against_ngspice_at_the_start_point():
    """L5: the stage-1 solution beside an ngspice operating point of the same netlist."""
    devices = load(START, BLOCK)
    _, point = stage1(BLOCK, devices, "tt", 27, 3.3)
    nodes, _ = measure(BLOCK, "tt", 27, 3.3, sizes=START)
    assert point.vo1 == pytest.approx(nodes["vo1"], abs=10e-3)
    assert point.vo2 == pytest.approx(nodes["vo2"], abs=20e-3)
    assert point.vo3 == pytest.approx(nodes["vo3"], abs=10e-3)


# ------------------------------------------------------------------------------
#  Seeds of the tool's operating points
# ------------------------------------------------------------------------------

def core_without_start_up():
    """The start point's netlist with the gate of the injector MSI on VSS, so it never conducts."""
    text, count = re.subn(r"(?m)^(xMSI\n\+ VDD) SN (VO2 VSS)", r"\1 VSS \2", netlisted(BLOCK, START))
    assert count == 1
    return text


def test_start_point_evaluation_reports_the_on_state():
    nodes, result = measure(BLOCK, "tt", 100, 3.0)
    assert -nodes["idd"] > 20e-9 and nodes["vo1"] > 0.3


def test_core_under_the_current_floor_is_the_zero_state():
    """L3: an op under 20 nA is reported as the zero state, not as a figure.

    The redrawn start point's bare core lands in the on state with no nodeset at
    tt, ss and ff, -20, 27 and 100 C, 3.0, 3.3 and 3.6 V, and even from a nodeset
    at the zero state; at 1.0 V it carries 13 nA.
    """
    with pytest.raises(ZeroState, match="zero state at tt, 27 C, 1 V"):
        measure(BLOCK, "tt", 27, 1.0, sizes=START, seed=False, netlist=core_without_start_up())


def test_stage1_seed_brings_the_bare_core_on():
    nodes, _ = measure(BLOCK, "tt", 100, 3.0, sizes=START, netlist=core_without_start_up())
    assert nodes["vo1"] > 0.3


def test_nodeset_names_the_loop_nodes():
    point = solve(hand_fits(), (2, 2), 3.3)
    assert nodeset(BLOCK, point) == ".nodeset v(out)=1.2000 v(xdut.vo2)=2.4000 v(xdut.vo3)=1.8940"


# ------------------------------------------------------------------------------
#  Command and bad tables
# ------------------------------------------------------------------------------

TABLE = START.read_text()


@pytest.mark.parametrize("text, field", [
    (TABLE.replace('kit   = "sky130"', 'kit   = "nokit"'), "'kit'"),
    (TABLE.replace('block = "tsense_n"\n', ""), "'block'"),
    (TABLE.replace("w      = 0.42\nl      = 15\nseries = 4", "w      = -0.42\nl      = 15\nseries = 4"), "'w'"),
    (TABLE.replace("l    = 2.5", "l    = 2.502", 1), "'l'"),
    (TABLE + "\n[device.M9]\ntype = \"nfet\"\nw = 1.0\nl = 1.0\n", "device.M9"),
    (TABLE.replace("[device.M2]", "[device.M2"), "not valid TOML"),
])
def test_bad_table_names_the_field(tmp_path, capsys, text, field):
    assert text != TABLE, "the case left the table as it was"
    path = tmp_path / "start.toml"
    path.write_text(text)
    assert main(["squarelaw", "tsense_n", "--sizes", str(path)]) == 2
    assert field in capsys.readouterr().err


def test_command_prints_fits_and_solution(capsys):
    assert main(["squarelaw", "tsense_n", "--sizes", str(START)]) == 0
    text = capsys.readouterr().out
    # M1 0.42 / 15 in four units
    assert re.search(r"(?m)^M1 +0\.0070 ", text)
    assert re.search(r"VO1 [\d.]+ V  VO2 [\d.]+ V  VO3 [\d.]+ V  I1 [\d.]+ nA", text)


def test_wrong_block_fails(capsys):
    assert main(["squarelaw", "nokit"]) == 2
    assert "block 'nokit' is not known" in capsys.readouterr().err
