# ==============================================================================
#  test_benches_p.py    bench decks of block B
# ==============================================================================

import re

import pytest

from lirtas import ROOT
from lirtas.runtimes import gmin_steps
from lirtas.spice import PROCESSES, run_bench
from test_bench_figures import MIDDLE, SLOPE, SWEEPS, TSENSE_P, figures, on_netlist, stand_in_runner, without_injector

BLOCK = ROOT / "blocks" / "tsense_p" / "tsense_p.spice"


def block(deck, cell=BLOCK, **settings):
    return on_netlist(TSENSE_P, deck, cell, **settings)


@pytest.fixture(scope="module")
def no_injector(tmp_path_factory):
    return without_injector(BLOCK, tmp_path_factory.mktemp("no_injector"))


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


# ------------------------------------------------------------------------------
#  Block B's own netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", SWEEPS)
@pytest.mark.parametrize("process", PROCESSES)
def test_block_sweep_takes_no_gmin_stepping(tmp_path, deck, process, listed_miss):
    found = block(deck, process=process, folder=tmp_path)
    assert found["on_state"] == 1
    steps = gmin_steps((tmp_path / "run.log").read_text())
    listed_miss(f"gmin_{deck}_b_{process}", steps == 0, f"{steps} gmin steppings")


@pytest.mark.parametrize("seed", [None, 11])
def test_supply_sweeps_take_no_gmin_stepping(tmp_path, seed, listed_miss):
    # nodesets at the bottom of the VDD sweep, seed_vdd of the deck
    steps = {}
    for process in PROCESSES:
        found = block("supply", process=process, folder=tmp_path / process, **({"seed": seed} if seed else {}))
        assert found["on_state"] == 1
        steps[process] = gmin_steps((tmp_path / process / "run.log").read_text())
    listed_miss("gmin_supply_b" + (f"_sample{seed}" if seed else ""), not any(steps.values()),
                f"gmin steppings by corner: {steps}")


def test_supply_seeds_at_the_bottom_keep_the_figures(tmp_path):
    # Without seed_vdd the nodesets stay at the corner supply: the sweep falls to
    # gmin stepping below it, and both print the same figures within the bounds
    # of the study of the sign-off solver and dc seeds.
    deck = (TSENSE_P.benches / "supply.sp").read_text()
    corner = deck.replace("set seed_vdd = 3.0\n", "")
    assert corner != deck
    (tmp_path / "supply.sp").write_text(corner)
    seeded = figures(run_bench(TSENSE_P.benches / "supply.sp", BLOCK, process="ss", folder=tmp_path / "bottom"))
    plain = figures(run_bench(tmp_path / "supply.sp", BLOCK, process="ss", folder=tmp_path / "corner"))
    assert gmin_steps((tmp_path / "bottom" / "run.log").read_text()) == 0
    assert gmin_steps((tmp_path / "corner" / "run.log").read_text()) > 0
    assert seeded["on_state"] == plain["on_state"] == 1
    assert seeded["shift_c"] == pytest.approx(plain["shift_c"], abs=1e-4)
    assert seeded["shift_mv"] == pytest.approx(plain["shift_mv"], abs=1e-4)


def test_block_startup_settles():
    found = block("startup", process="ss", temp=-20, vdd=3.0)
    assert found["on_state"] == 1
    assert 0 < found["settle_us"] < 100


def test_block_startup_zero_without_injector(no_injector):
    assert block("startup_zero", no_injector) == {"on_state": 0}


def test_block_startup_without_injector(no_injector, listed_miss):
    # From every node at 0 V, VO2P starts at VSS, where M1P conducts by itself.
    found = block("startup", no_injector)
    listed_miss("startup_ramp_without_injector_b", found == {"on_state": 0}, f"startup printed {found}")
