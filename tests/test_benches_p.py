# ==============================================================================
#  test_benches_p.py    bench decks of block B
# ==============================================================================

import re

import pytest

from test_bench_figures import MIDDLE, SLOPE, SWEEPS, TSENSE_P, stand_in_runner


@pytest.fixture
def bench(stub_root, monkeypatch):
    return stand_in_runner(TSENSE_P, stub_root, monkeypatch)


def test_zero_state_of_startup_zero():
    lines = (TSENSE_P.benches / "startup_zero.sp").read_text().split("\n")
    held = {node: value for line in lines if line.startswith(".ic ")
            for node, value in re.findall(r"v\(([\w.]+)\)=(\S+)", line)}
    assert held == {"xdut.vo3p": "0", "xdut.vbn": "0", "xdut.x4": "0", "xdut.x5": "0",
                    "xdut.vo2p": "{vdd}", "out": "{vdd}"}


def test_reading_is_taken_from_vdd(bench, tmp_path):
    # The stand-in's V(VDD) - V(OUT) falls by 2 mV/C, so V(OUT) itself rises by as
    # much and a deck reading it misses the slope row (max -0.4 mV/C).
    deck = (TSENSE_P.benches / "tempsweep.sp").read_text()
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
