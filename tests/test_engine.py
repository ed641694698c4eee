# ==============================================================================
#  test_engine.py    stage 2 system, partials and derivative check
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import fsolve

from lirtas import ROOT, InputError, spice
from lirtas import engine
from lirtas.engine import (CHECK_LIMIT, DEVICES, DRAIN, GATE, ROWS, STENCIL, Check, Partials, check, predicted_inl,
                           prediction_held, solve)
from lirtas.sizes import load
from lirtas.topology import resolve

START = ROOT / "blocks/tsense_n/start.toml"
BLOCK = resolve("tsense_n")


def flat(**values):
    base = dict(i=1e-6, x=0.0, y=0.0, t=0.0, xx=0.0, yy=0.0, xy=0.0, xt=0.0, yt=0.0, tt=0.0)
    base.update(values)
    return Partials(**base)


# ------------------------------------------------------------------------------
#  A linear system solved by hand
# ------------------------------------------------------------------------------

# f1 = x - A T - C T^2, f2 = x, f3 = K x - B T^2, f4 = G x - E T^2, f5 = 0, at T = 0
A, C, K, B, G, E = 2e-3, 1e-6, 1.0, 2e-6, 0.5, 3e-6


def hand_partials():
    return {"M1": flat(x=1.0, t=-A, tt=-2 * C), "M2": flat(x=1.0), "M3": flat(x=K, tt=-2 * B),
            "M4": flat(x=G, tt=-2 * E), "M5": flat()}


def hand_answer(k22_sign=1.0, k22_scale=1.0):
    first2 = A
    first1 = first2 / (K + 1)
    first3 = (first1 - first2) / G
    second2 = 2 * C
    second1 = (2 * C + 2 * B) / (K + 1)
    second3 = (second1 - second2 - k22_sign * k22_scale * 2 * E) / G
    return np.array([first1, first2, first3]), np.array([second1, second2, second3])


def test_linear_system_by_hand():
    system = solve(hand_partials())
    first, second = hand_answer()
    assert system.first == pytest.approx(first, rel=1e-12)
    assert system.second == pytest.approx(second, rel=1e-12)
    assert system.second_forcing == pytest.approx([2 * C, 2 * E, 2 * B], rel=1e-12)


@pytest.mark.parametrize("sign, scale", [(-1.0, 1.0), (1.0, 2.0)])
def test_flipped_or_doubled_k22_misses_the_hand_answer(sign, scale):
    _, wrong = hand_answer(sign, scale)
    _, right = hand_answer()
    assert abs(wrong[2] - right[2]) > 1e-3 * abs(right[2])


# ------------------------------------------------------------------------------
#  A nonlinear system against Newton solutions
# ------------------------------------------------------------------------------

def square(k, vth, slope, lam, mobility):
    """A square law whose threshold and mobility follow T."""
    def current(x, y, t):
        return k * (1 + mobility * t) * (x - (vth + slope * t)) ** 2 * (1 + lam * y)
    return current


TOY = {"M1": square(1e-6, 0.8, -1.3e-3, 0.002, -4e-3), "M2": square(16e-6, 0.8, -1.2e-3, 0.03, -4e-3),
       "M3": square(16e-6, 0.8, -1.2e-3, 0.03, -4e-3), "M4": square(5e-6, 0.9, -1.9e-3, 0.01, -3e-3),
       "M5": square(5e-6, 0.9, -1.9e-3, 0.01, -3e-3)}
VDD = 3.3


def arguments(name, nodes):
    a, b = np.array(GATE[name]), np.array(DRAIN[name])
    offset = VDD if name in ("M4", "M5") else 0.0
    return offset + a @ nodes, offset + b @ nodes


def residuals(nodes, t):
    return [sum(sign * TOY[name](*arguments(name, nodes), t) for name, sign in row.items()) * 1e6 for row in ROWS]


def toy_partials(nodes, t):
    """Partials from the stencil of the engine's own device runs, on the toy currents."""
    found = {}
    for name in DEVICES:
        x, y = arguments(name, nodes)
        values = [TOY[name](x + dx * engine.VOLT_STEP, y + dy * engine.VOLT_STEP, t + dt * engine.TEMP_STEP)
                  for dx, dy, dt in STENCIL]
        found[name] = Partials.from_stencil(values)
    return found


def test_nonlinear_system_against_newton_solutions():
    start = np.array([1.2, 2.4, 1.9])
    point = fsolve(residuals, start, args=(0.0,), xtol=1e-12)
    system = solve(toy_partials(point, 0.0))
    step = 0.5
    low, high = (fsolve(residuals, point, args=(t,), xtol=1e-12) for t in (-step, step))
    first = (high - low) / (2 * step)
    second = (high - 2 * point + low) / step ** 2
    assert system.first == pytest.approx(first, rel=1e-4)
    assert system.second == pytest.approx(second, rel=1e-2)


# ------------------------------------------------------------------------------
#  The check and its limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_check_limit_in_both_directions(ratio, passed):
    assert Check("d2VO1/dT2", ratio * -1.5e-6, -1.5e-6).passed is passed


def test_check_of_a_flipped_sign_fails():
    assert Check("d2VO1/dT2", 1.5e-6, -1.5e-6).passed is False


def evaluation_of(first, second):
    system = engine.System(np.eye(3), np.zeros(3), np.array([first, 0, 0]), np.zeros(3), np.array([second, 0, 0]))
    return engine.Evaluation("tt", 27.0, 3.3, {}, {}, system)


def test_check_uses_central_differences():
    # OUT = 1 - 2e-3 (T - 27) - 1e-6 (T - 27)^2 at 25, 27 and 29 C
    outs = [1 + 4e-3 - 4e-6, 1.0, 1 - 4e-3 - 4e-6]
    rows = check(evaluation_of(-2e-3, -2e-6), outs, noise=0.01)
    assert rows[0].simulated == pytest.approx(-2e-3, rel=1e-9)
    assert rows[1].simulated == pytest.approx(-2e-6, rel=1e-6)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("noise, fails", [(0.099, False), (0.101, True)])
def test_noise_above_the_bound_fails_the_check(noise, fails):
    outs = [1 + 4e-3 - 4e-6, 1.0, 1 - 4e-3 - 4e-6]
    if fails:
        with pytest.raises(spice.SimulationError, match="above the 0.1 uV bound"):
            check(evaluation_of(-2e-3, -2e-6), outs, noise)
    else:
        check(evaluation_of(-2e-3, -2e-6), outs, noise)


# ------------------------------------------------------------------------------
#  Missing and garbled ngspice output
# ------------------------------------------------------------------------------

def device_inputs():
    devices = load(START, BLOCK)
    found = engine.device_units(BLOCK, devices)
    nodes = {"vo1": 0.99, "vo2": 1.98, "vo3": 2.12, "vbias": 1.68}
    return found, engine.biases(nodes, 3.3)


@pytest.mark.parametrize("log", ["", "s0_m1 = 7.7e-07\n", "s0_m1 = garbled\n" * 200])
def test_device_runs_without_values_fail(monkeypatch, log):
    monkeypatch.setattr(spice, "run", lambda text, folder=None: log)
    found, bias = device_inputs()
    with pytest.raises(spice.SimulationError, match="printed no value"):
        engine.device_partials(found, bias, 1.68, 3.3, "tt", 27.0)


def sweep_answer(monkeypatch, log):
    """The derivative check's sweep with a made-up ngspice log and a fixed stage-1 seed."""
    monkeypatch.setattr(spice, "run", lambda text, folder=None: log)
    seed = engine.squarelaw.Solution(1, 2, 2, 1e-6, 1e-6, 3.3)
    monkeypatch.setattr(engine.squarelaw, "stage1", lambda *args: (None, seed))
    devices = load(START, BLOCK)
    return lambda: engine.out_at(BLOCK, START, devices, "tt", 27.0, 3.3)


def test_check_sweep_without_values_fails(monkeypatch):
    with pytest.raises(spice.SimulationError, match="no value for o1"):
        sweep_answer(monkeypatch, "o0 = 0.99\n")()


def test_check_sweep_in_the_zero_state_fails(monkeypatch):
    with pytest.raises(spice.SimulationError, match="left the on state"):
        sweep_answer(monkeypatch, "o0 = 0.01\no1 = 0.01\no2 = 0.01\nlow = 1e-11\n")()


# ------------------------------------------------------------------------------
#  Block A's start point
# ------------------------------------------------------------------------------

def test_derivative_check_at_the_start_point():
    """R1: engine against finite differences of OUT at tt, 27 C, within 10 %."""
    text, evaluation, rows = engine.report(BLOCK, START, "tt", 27.0, 3.3)
    assert [row.quantity for row in rows] == ["dVO1/dT", "d2VO1/dT2"]
    assert all(row.passed for row in rows), text


def test_derivative_check_at_the_start_point_80c(listed_miss):
    """The same at 80 C, where the start point's second derivative is near zero
    (0.0105 uV/C2 on 2026-12-24), so that 10 % of it is ill-posed as R1 says."""
    text, evaluation, rows = engine.report(BLOCK, START, "tt", 80.0, 3.3)
    second = rows[1]
    listed_miss("engine_check_start_80c", all(row.passed for row in rows),
                f"d2VO1/dT2 {second.engine * 1e6:.4f} against {second.simulated * 1e6:.4f} uV/C2")


def test_pair_partials_agree_with_the_op_report():
    """The numeric dI/dx of M3 alone against gm of M3 in the block's op report."""
    evaluation = engine.evaluate(BLOCK, START, "tt", 27.0, 3.3)
    gm = next(unit.gm for unit in evaluation.op_units if unit.name == "M3")
    assert evaluation.partials["M3"].x == pytest.approx(gm, rel=2e-3)


def test_cascode_bias_follows_temperature_in_the_stencil():
    from lirtas.engine import STENCIL, TEMP_STEP, device_deck
    found = {"M1": [("M1", "nfet", 0.42, 15)], "M2": [("M2", "nfet", 1, 2.5)], "M3": [("M3", "nfet", 1, 2.5)],
             "M4": [("M4", "pfet", 8, 4), ("M4C", "pfet", 8, 4)], "M5": [("M5", "pfet", 8, 4), ("M5C", "pfet", 8, 4)]}
    bias = {name: (1.0, 1.0) for name in found}
    deck = device_deck(found, bias, 2.0, 3.3, "tt", 27.0, vbias_slopes=(2e-3, 1e-4))
    values = [float(line.split("=")[1]) for line in deck.split("\n") if line.startswith("alter vbm4 dc")]
    assert len(values) == len(STENCIL)
    for (_, _, dt), value in zip(STENCIL, values):
        step = dt * TEMP_STEP
        # 2.0 V, plus 2 mV/C and half of 0.1 mV/C2 times the step squared
        assert value == pytest.approx(2.0 + 2e-3 * step + 0.5e-4 * step * step, abs=1e-9)
    assert not any(line.startswith("alter vbm1") for line in deck.split("\n"))


# ------------------------------------------------------------------------------
#  Block B
# ------------------------------------------------------------------------------

BLOCK_B = resolve("tsense_p")
START_B = ROOT / "blocks/tsense_p/start.toml"
TEMPS   = (27.0, 80.0)


def test_block_b_deck_drives_each_kind_from_its_own_rail():
    """PMOS core with sources at 0 and gate and drain below; NMOS pair with its source
    at 0 and the cascode gate at VBN from VSS."""
    found = engine.device_units(BLOCK_B, load(START_B, BLOCK_B))
    bias = engine.biases({"vo1": 1.15, "vo2": 2.3, "vo3": 2.45}, 3.3)
    deck = engine.device_deck(found, bias, 1.15, 3.3, "tt", 27.0)
    lines = deck.split("\n")
    assert "Vxm1 0 gm1 2.3" in lines and "Vym1 0 rm1 2.45" in lines
    assert "Vxm3 0 gm3 1.15" in lines and "Vym3 0 rm3 1.15" in lines
    assert "Vsm4 sm4 0 0" in lines and "Vbm4 bm4 0 1.15" in lines
    gate = next(line.split() for line in lines if line.startswith("Vxm4 "))
    assert gate[1:3] == ["gm4", "sm4"] and float(gate[3]) == pytest.approx(0.85)
    assert any(line.startswith("Xm1u11 nm111 gm1 0 0 sky130_fd_pr__pfet_g5v0d10v5") for line in lines)
    assert any(line.startswith("Xm4u0 im4 gm4 sm4 sm4 sky130_fd_pr__nfet_g5v0d10v5") for line in lines)
    assert any(line.startswith("Xm4u4 rm4 bm4 im4 sm4 sky130_fd_pr__nfet_g5v0d10v5") for line in lines)


@pytest.fixture(scope="module")
def start_b():
    """Engine report of block B's start point at tt, 27 C and 80 C."""
    return {temp: engine.report(BLOCK_B, START_B, "tt", temp, 3.3) for temp in TEMPS}


@pytest.mark.parametrize("temp", TEMPS)
def test_block_b_derivative_check_at_the_start_point(start_b, temp):
    """Engine of V(VDD) - V(OUT) against its central differences, within 10 %."""
    text, evaluation, rows = start_b[temp]
    assert all(row.passed for row in rows), text


def test_block_b_read_with_block_a_sign_fails_the_check(start_b):
    """V(OUT) in place of V(VDD) - V(OUT): the engine's slopes no longer match."""
    import dataclasses
    _, evaluation, _ = start_b[27.0]
    wrong = dataclasses.replace(BLOCK_B, reading="v(out)")
    outs = engine.out_at(wrong, START_B, load(START_B, BLOCK_B), "tt", 27.0, 3.3)
    rows = check(evaluation, outs, 0.0)
    assert not rows[0].passed and not rows[1].passed
    assert rows[0].error == pytest.approx(-2.0, abs=0.05)


@pytest.mark.parametrize("table", ["engine.toml", "sizes.toml"])
@pytest.mark.parametrize("temp", TEMPS)
def test_block_b_engine_error_within_a_tenth_of_the_start_point(start_b, table, temp):
    """At the engine and searched points the second derivative is driven towards zero,
    so the engine's error is held to 10 % of the start point's value."""
    _, _, start_rows = start_b[temp]
    text, _, rows = engine.report(BLOCK_B, ROOT / "blocks/tsense_p" / table, "tt", temp, 3.3)
    second = rows[1]
    assert abs(second.absolute) <= CHECK_LIMIT * abs(start_rows[1].simulated), text


# ------------------------------------------------------------------------------
#  INL predicted from the engine's derivatives
# ------------------------------------------------------------------------------


def test_predicted_inl_of_a_parabola_by_hand():
    # d2 = 1 uV/C2 everywhere: VO1 bows by k x^2 / 2, 1800 uV at the middle of
    # 120 C against the end-point line; 1.8 mV over 2 mV/C is 0.9 C
    found = predicted_inl((-20, 40, 100), (1e-6, 1e-6, 1e-6), -2e-3)
    assert found.slope == pytest.approx(-2e-3)
    assert found.bow == pytest.approx(1.8e-3, rel=1e-9)
    assert found.inl == pytest.approx(0.9, rel=1e-9)


def test_predicted_inl_of_block_a_by_hand():
    """d2VO1/dT2 of +0.359, -0.501 and -1.528 uV/C2 at -20, 40 and 100 C (block A's sized
    point, issue 26). By hand, with x = T - 40 C: d2 = p0 + p1 x + p2 x^2 with p0 = -0.501,
    p1 = (-1.528 - 0.359) / 120 = -0.015725 and p2 = (-1.528 + 0.359 + 1.002) / 7200 =
    -2.3194e-5 uV/C2. The bow e(x) = p0 x^2/2 + p1 x^3/6 + p2 x^4/12 - e(-60) - 600 p1 (x + 60)
    peaks near x = 15 C at 1003.1 uV, and the end-point slope is the middle slope plus 600 p1.
    With an end-point slope of -2.2237 mV/C that is 0.451 C."""
    p1 = -0.015725e-6
    found = predicted_inl((-20, 40, 100), (0.359e-6, -0.501e-6, -1.528e-6), -2.2237e-3 - 600 * p1)
    assert found.slope == pytest.approx(-2.2237e-3, rel=1e-9)
    assert found.bow == pytest.approx(1003.1e-6, rel=1e-3)
    assert found.inl == pytest.approx(0.451, abs=5e-4)


def test_predicted_inl_is_the_same_in_any_order_and_sign():
    temps, second = (-20, 40, 100), (0.359e-6, -0.501e-6, -1.528e-6)
    first = predicted_inl(temps, second, -2.2e-3).inl
    assert predicted_inl(temps[::-1], second[::-1], -2.2e-3).inl == pytest.approx(first, rel=1e-12)
    assert predicted_inl((40, 100, -20), (second[1], second[2], second[0]), -2.2e-3).inl == pytest.approx(first, rel=1e-12)
    # block B's figure, VDD - OUT, turns every derivative over
    assert predicted_inl(temps, [-v for v in second], 2.2e-3).inl == pytest.approx(first, rel=1e-12)


def test_predicted_inl_grows_with_the_cubic_term():
    # a d2 that falls with temperature bows the curve more than its mean alone
    flat_one = predicted_inl((-20, 40, 100), (-0.5e-6, -0.5e-6, -0.5e-6), -2e-3).inl
    tilted = predicted_inl((-20, 40, 100), (0.5e-6, -0.5e-6, -1.5e-6), -2e-3).inl
    assert tilted > flat_one


@pytest.mark.parametrize("temps, second, first, field", [
    ((-20, 40), (1e-6, 1e-6), -2e-3, "three temperatures"),
    ((-20, 40, 100), (1e-6, math.nan, 1e-6), -2e-3, "not finite"),
    ((-20, 40, 100), (1e-6, 1e-6, 1e-6), math.inf, "first derivative"),
    ((-20, 40, 40), (1e-6, 1e-6, 1e-6), -2e-3, "must differ"),
    ((-20, 40, 100), (0.0, 0.0, 0.0), 0.0, "slope is zero"),
])
def test_predicted_inl_refuses_bad_input(temps, second, first, field):
    with pytest.raises(InputError, match=field):
        predicted_inl(temps, second, first)


@pytest.mark.parametrize("predicted, measured, held", [
    (0.5995, 0.5, True), (0.6005, 0.5, False), (0.4005, 0.5, True), (0.3995, 0.5, False),   # 20 %
    (0.1495, 0.1, True), (0.1505, 0.1, False), (0.0505, 0.1, True), (0.0495, 0.1, False),   # 0.05 C
])
def test_prediction_held_to_the_larger_bound(predicted, measured, held):
    assert prediction_held(predicted, measured) is held


@pytest.mark.parametrize("predicted, measured", [(math.nan, 0.4), (0.4, -0.1), (0.4, math.inf)])
def test_prediction_held_refuses_a_figure_that_is_not_one(predicted, measured):
    with pytest.raises(InputError, match="INL is"):
        prediction_held(predicted, measured)


def test_prediction_against_the_tempsweep_at_block_a_sized_point(tmp_path):
    """Second simulation: the engine's prediction at tt, 3.3 V against the tempsweep bench
    on the same schematic, within 20 % or 0.05 C."""
    from lirtas.oppoint import netlisted
    table = ROOT / "blocks/tsense_n/sizes.toml"
    found = engine.predict(BLOCK, table)
    cell = tmp_path / "tsense_n.spice"
    cell.write_text(netlisted(BLOCK, table))
    figures = spice.run_bench(ROOT / "benches/tsense_n/tempsweep.sp", cell, "tt", 27, 3.3)
    measured = figures["inl_c"][-1]
    slope = figures["slope_mv_c"][-1] * 1e-3
    assert found.slope == pytest.approx(slope, rel=0.02)
    assert prediction_held(found.inl, measured), (found, measured)
