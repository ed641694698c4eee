# ==============================================================================
#  test_benches_p.py    bench decks of block B
# ==============================================================================

import math
import re

import pytest

from lirtas import ROOT, InputError
from lirtas.spice import SimulationError, run_bench
from test_benches import (BAND, LEVEL, MIDDLE, SLOPE, STARTUP_ENDS, SWEEPS, TAU, endpoint_gaps, figures,
                          late_dip, poly_out, rule_breaks, seed_rules, settings, stub_root)

BENCHES = ROOT / "benches" / "tsense_p"
POLY = ROOT / "tests" / "cases" / "bench_poly_p.spice"
RC = ROOT / "tests" / "cases" / "bench_rc_p.spice"
PORTS = ROOT / "tests" / "cases" / "bench_ports_p.spice"
DECKS = ("tempsweep", "tempsweep_wide", "supply", "current", "startup", "startup_zero", "startup_slow")
SEEDED = ("tempsweep", "tempsweep_wide", "supply")
VDD = 3.3


@pytest.fixture
def bench(stub_root, monkeypatch):
    """Runs a deck on a stand-in cell, with an empty library in place of the kit's."""
    monkeypatch.setenv("PDK_ROOT", str(stub_root))
    monkeypatch.setenv("PDK", "sky130A")

    def run(deck, cell=POLY, **settings):
        path = deck if not isinstance(deck, str) else BENCHES / f"{deck}.sp"
        return figures(run_bench(path, cell, **settings))

    return run


# ------------------------------------------------------------------------------
#  Deck rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", DECKS)
def test_deck_rules(deck):
    lines = (BENCHES / f"{deck}.sp").read_text().split("\n")
    assert lines[0].startswith("* tsense_p ")
    assert "Xdut vdd 0 out tsense_p" in lines
    assert "Cload out 0 1p" in lines
    assert any(line.startswith(".nodeset v(out)=") for line in lines)
    assert re.match(r"Vdd vdd 0 (\{vdd\}|.*pwl\(.*\{vdd\}\))$", next(line for line in lines if line.startswith("Vdd")))
    assert rule_breaks(lines) == []

    # Block B reads its output from VDD, and holds the gate of its NMOS mirror
    # above 0.3 V, since V(VDD) - V(OUT) also stands at some 0.4 to 0.9 V in
    # the zero state.
    found = settings(lines)
    assert (found["reading"], found["held_node"]) == ("v(vdd)-v(out)", "v(xdut.vo3p)")
    assert ("seed_names" in found) is (deck in SEEDED)
    if deck in SEEDED:
        seed_rules(lines)


def test_zero_state_of_startup_zero():
    lines = (BENCHES / "startup_zero.sp").read_text().split("\n")
    held = {node: value for line in lines if line.startswith(".ic ")
            for node, value in re.findall(r"v\(([\w.]+)\)=(\S+)", line)}
    assert held == {"xdut.vo3p": "0", "xdut.vbn": "0", "xdut.x4": "0", "xdut.x5": "0",
                    "xdut.vo2p": "{vdd}", "out": "{vdd}"}


# ------------------------------------------------------------------------------
#  tempsweep and tempsweep_wide
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", SWEEPS)
def test_quadratic_by_hand(bench, deck):
    # V(VDD) - V(OUT) of the stand-in is block A's polynomial, so the hand values
    # of block A hold: -2.0 mV/C and 1.8 C, then -1.995 mV/C and 3.41153 C.
    curve = 1e-6
    low, high = SWEEPS[deck]
    found = bench(deck, params={"curve": curve})
    chord = SLOPE + curve * (low + high - 2 * MIDDLE)
    half = (high - low) / 2
    gap = curve * (half ** 2 - (0.5 ** 2 if (high - low) % 2 else 0))
    assert found["on_state"] == 1
    assert found["slope_mv_c"] == pytest.approx(chord * 1e3, rel=1e-5)
    assert found["inl_c"] == pytest.approx(gap / abs(chord), rel=1e-5)
    assert found["noise_uv"] < 1e-4


@pytest.mark.parametrize("curve, cubic, side", [(0.2e-6, -20e-9, "cold"), (0.2e-6, 20e-9, "hot"), (-0.2e-6, 20e-9, "cold"), (-0.2e-6, -20e-9, "hot")])
def test_inl_takes_the_largest_gap(bench, curve, cubic, side):
    out = poly_out(curve, cubic)
    gaps, slope = endpoint_gaps(out, -20, 100)
    worst = max(gaps, key=gaps.get)
    other = max(value for celsius, value in gaps.items() if (celsius < MIDDLE) == (worst >= MIDDLE))
    assert (worst < MIDDLE) == (side == "cold")
    assert other < 0.6 * gaps[worst]

    found = bench("tempsweep", params={"curve": curve, "cubic": cubic})
    assert found["inl_c"] == pytest.approx(gaps[worst] / abs(slope), rel=1e-5)


def test_tempsweep_floors_by_hand(bench):
    found = bench("tempsweep", params={"idd": 1.5e-6, "idd_tilt": 4e-9, "held_tilt": -1e-3})

    # least current at -20 C: 1.5 uA - 60 x 4 nA; least VO3P at 100 C: 0.8 - 0.06 V
    assert found["idd_min_ua"] == pytest.approx(1.26, rel=1e-5)
    assert found["out_min_v"] == pytest.approx(0.74, rel=1e-5)


def test_reading_is_taken_from_vdd(bench, tmp_path):
    # The stand-in's V(VDD) - V(OUT) falls by 2 mV/C, so V(OUT) itself rises by as
    # much and a deck reading it misses the slope row (max -0.4 mV/C).
    deck = (BENCHES / "tempsweep.sp").read_text()
    patched = deck.replace('set reading = "v(vdd)-v(out)"', 'set reading = "v(out)"')
    assert patched != deck
    (tmp_path / "tempsweep.sp").write_text(patched)

    assert bench("tempsweep")["slope_mv_c"] < -0.4
    assert bench(tmp_path / "tempsweep.sp")["slope_mv_c"] > -0.4


@pytest.mark.parametrize("deck", SWEEPS)
def test_output_below_0_3_v_is_no_zero_state(bench, deck):
    # the zero state shows in VO3P, not in V(VDD) - V(OUT)
    low, high = SWEEPS[deck]
    found = bench(deck, params={"base": 0.25 - SLOPE * (high - MIDDLE)})
    assert found["on_state"] == 1


@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_current_floor(bench, deck, end, least, on):
    low, high = SWEEPS[deck]
    tilt = (1e-6 - least) / (high - low) * (1 if end == "low" else -1)
    idd = least - tilt * ((low if end == "low" else high) - MIDDLE)
    found = bench(deck, params={"idd": idd, "idd_tilt": tilt})
    assert found["on_state"] == on
    if not on:
        assert found == {"on_state": 0}
    elif deck == "tempsweep":
        assert found["idd_min_ua"] == pytest.approx(least * 1e6, rel=1e-5)


@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("tilt", [-2e-3, 2e-3])
@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_held_node_check(bench, deck, tilt, least, on):
    low, high = SWEEPS[deck]
    held = least - tilt * ((high if tilt < 0 else low) - MIDDLE)
    found = bench(deck, params={"held": held, "held_tilt": tilt})
    assert found["on_state"] == on
    if not on:
        assert found == {"on_state": 0}
    elif deck == "tempsweep":
        assert found["out_min_v"] == pytest.approx(least, rel=1e-5)


# ------------------------------------------------------------------------------
#  supply
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tilt", [-10e-6, 10e-6], ids=["cold", "hot"])
def test_supply_shift_by_hand(bench, tilt):
    found = bench("supply", params={"supply": 1e-3, "supply_tilt": tilt})

    # 1.6 mV/V at the worst end: 0.96 mV over 0.6 V and 0.48 C at 2 mV/C
    assert found["on_state"] == 1
    assert found["shift_mv"] == pytest.approx(0.96, rel=1e-4)
    assert found["shift_c"] == pytest.approx(0.48, rel=1e-4)


@pytest.mark.parametrize("curve", [-10e-6, 10e-6], ids=["cold", "hot"])
def test_supply_shift_uses_local_slope(bench, curve):
    # the slope falls to -0.8 mV/C at one end, so 0.6 mV reads 0.75 C
    found = bench("supply", params={"supply": 1e-3, "curve": curve})
    assert found["shift_mv"] == pytest.approx(0.6, rel=1e-4)
    assert found["shift_c"] == pytest.approx(0.75, rel=1e-4)


@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_supply_current_floor_at_low_supply(bench, least, on):
    found = bench("supply", params={"idd": least + 0.3e-6, "idd_supply": 1e-6})
    assert found["on_state"] == on
    assert len(found) == 1 + 2 * on


@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_supply_held_node_at_low_supply(bench, least, on):
    # 0.1 V/V: VO3P is 30 mV lower at 3.0 V than at the 3.3 V of the slope points
    found = bench("supply", params={"held": least + 0.03, "held_supply": 0.1})
    assert found["on_state"] == on
    assert len(found) == 1 + 2 * on


@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_supply_held_node_at_slope_point(bench, least, on):
    # least VO3P at 101 C, a slope point; every sweep point is 20 mV higher
    found = bench("supply", params={"held": least + 61 * 20e-3, "held_tilt": -20e-3})
    assert found["on_state"] == on


@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_supply_current_floor_at_slope_point(bench, least, on):
    found = bench("supply", params={"idd": least + 61 * 2e-9, "idd_tilt": -2e-9})
    assert found["on_state"] == on


# ------------------------------------------------------------------------------
#  current
# ------------------------------------------------------------------------------

def test_current_by_hand(bench):
    # 1.5 uA - 45 C x 5 nA/C at the corner's 85 C
    found = bench("current", temp=85, params={"idd": 1.5e-6, "idd_tilt": -5e-9})
    assert found == {"on_state": 1, "idd_ua": pytest.approx(1.275, rel=1e-5)}


@pytest.mark.parametrize("least, on", [(19e-9, 0), (21e-9, 1)])
def test_current_floor_at_corner(bench, least, on):
    found = bench("current", params={"idd": least})
    if on:
        assert found == {"on_state": 1, "idd_ua": pytest.approx(least * 1e6, rel=1e-5)}
    else:
        assert found == {"on_state": 0}


@pytest.mark.parametrize("least, on", [(0.29, 0), (0.31, 1)])
def test_current_held_node(bench, least, on):
    # VO3P at 27 C is held - 13 mV
    found = bench("current", params={"held": least + 13e-3, "held_tilt": 1e-3})
    assert found["on_state"] == on
    assert len(found) == 1 + on


# ------------------------------------------------------------------------------
#  Start-up decks
# ------------------------------------------------------------------------------

def test_startup_ramp_by_hand(bench):
    found = bench("startup", RC)

    # The source below VDD ramps by VDD - level in 10 us, so the RC lags it by
    # (VDD - level) (tau / ramp) (1 - e^-1) and V(VDD) - V(OUT) overshoots by as
    # much; hand value 10 + 10 ln(3034.2) = 90.18 us.
    ramp = 10e-6
    lag = (VDD - LEVEL) * TAU / ramp * (1 - math.exp(-ramp / TAU))
    assert found["on_state"] == 1
    assert found["settle_us"] == pytest.approx((ramp + TAU * math.log(lag / BAND)) * 1e6, rel=1e-3)


def test_startup_zero_by_hand(bench):
    # OUT released from VDD: 10 ln(1800) = 74.96 us
    found = bench("startup_zero", RC)
    assert found["on_state"] == 1
    assert found["settle_us"] == pytest.approx(TAU * math.log(LEVEL / BAND) * 1e6, rel=1e-3)


def test_startup_slow_by_hand(bench):
    # lag of 4.8 mV at the end of the ramp: 20 ln(9.6) = 45.24 us after it
    tau, ramp = 20e-6, 10e-3
    found = bench("startup_slow", RC, params={"resistance": "20meg"})
    lag = (VDD - LEVEL) * tau / ramp
    assert found["settle_us"] == pytest.approx(tau * math.log(lag / BAND) * 1e6, rel=1e-3)


def test_startup_slow_settled_before_ramp_end(bench):
    # a 1 us RC lags 0.24 mV, inside the band before the ramp ends
    found = bench("startup_slow", RC, params={"resistance": "1meg"})
    assert found == {"on_state": 1, "settle_us": 0}


@pytest.mark.parametrize("deck", ["startup", "startup_zero"])
def test_settling_is_the_last_exit_from_the_band(bench, deck):
    # The drop, VO3P and the current dip from 50 to 190 us, before the on-state
    # window, and the drop recovers from 0.29 V: 190 + 10 ln(1220) = 261.07 us.
    dip = {"dip_start": "50u", "dip_end": "190u", "level_dip": 0.29, "held_dip": 0.29, "idd_dip": 19e-9}
    found = bench(deck, RC, params=dip)
    assert found["on_state"] == 1
    assert found["settle_us"] == pytest.approx((190e-6 + TAU * math.log((LEVEL - 0.29) / BAND)) * 1e6, rel=1e-3)


@pytest.mark.parametrize("deck", STARTUP_ENDS)
@pytest.mark.parametrize("place, least, on", [("inside", 19e-9, 0), ("inside", 21e-9, 1), ("before", 19e-9, 1)])
def test_startup_current_floor_late(bench, deck, place, least, on):
    found = bench(deck, RC, params=late_dip(deck, place) | {"idd_dip": least})
    assert found["on_state"] == on
    assert ("settle_us" in found) is bool(on)


@pytest.mark.parametrize("deck", STARTUP_ENDS)
@pytest.mark.parametrize("place, least, on", [("inside", 0.29, 0), ("inside", 0.31, 1), ("before", 0.29, 1)])
def test_startup_held_node_late(bench, deck, place, least, on):
    # VO3P alone dips, so the output stays in its band
    found = bench(deck, RC, params=late_dip(deck, place) | {"held_dip": least})
    assert found["on_state"] == on
    assert ("settle_us" in found) is bool(on)


@pytest.mark.parametrize("deck", STARTUP_ENDS)
@pytest.mark.parametrize("setting, on", [({"held_dip": 0.29}, 0), ({"held_dip": 0.31}, 1), ({"idd_dip": 19e-9}, 0), ({"idd_dip": 21e-9}, 1)])
def test_startup_reference_check(bench, deck, setting, on):
    # a dip from 0 s holds the reference operating point alone
    dip = {"dip_start": 0, "dip_end": STARTUP_ENDS[deck] - 110e-6}
    found = bench(deck, RC, params=dip | setting)
    assert found["on_state"] == on
    assert ("settle_us" in found) is bool(on)


# ------------------------------------------------------------------------------
#  Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", DECKS)
def test_no_cell_fails(bench, deck):
    with pytest.raises(SimulationError, match="unknown subckt"):
        bench(deck, [])


@pytest.mark.parametrize("deck", DECKS)
def test_wrong_ports_fail(bench, deck):
    with pytest.raises(SimulationError):
        bench(deck, PORTS)


def test_missing_include_fails_naming_it(bench, tmp_path):
    text = (BENCHES / "supply.sp").read_text().replace("common/supply.sp", "common/supply_gone.sp")
    (tmp_path / "supply.sp").write_text(text)
    number = text.split("\n").index(".include $ROOT/benches/common/supply_gone.sp") + 1
    with pytest.raises(InputError, match=rf"supply.sp line {number}: .*common/supply_gone.sp.*no such file"):
        bench(tmp_path / "supply.sp")


@pytest.mark.parametrize("setting", ["reading", "held_node"])
def test_missing_setting_fails(bench, tmp_path, setting):
    text = re.sub(rf"(?m)^set {setting} = .*\n", "", (BENCHES / "tempsweep.sp").read_text())
    (tmp_path / "tempsweep.sp").write_text(text)
    with pytest.raises(SimulationError, match=f"{setting}: no such variable"):
        bench(tmp_path / "tempsweep.sp")


def test_seed_lists_of_unequal_length_fail(bench, tmp_path):
    text = (BENCHES / "tempsweep.sp").read_text().replace(' "v(xdut.x5)" )', " )")
    (tmp_path / "tempsweep.sp").write_text(text)
    with pytest.raises(SimulationError, match="seed_names holds 6 names, seed_readings 5"):
        bench(tmp_path / "tempsweep.sp")
