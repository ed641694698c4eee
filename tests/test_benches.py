# ==============================================================================
#  test_benches.py    bench decks of block A on its netlist
# ==============================================================================

import pytest

from lirtas import ROOT
from lirtas.runtimes import gmin_steps
from lirtas.spice import PROCESSES, options
from test_bench_figures import TSENSE_N, on_netlist, without_injector

BLOCK = ROOT / "blocks" / "tsense_n" / "tsense_n.spice"


def block(deck, cell=BLOCK, **settings):
    return on_netlist(TSENSE_N, deck, cell, **settings)


@pytest.fixture(scope="module")
def no_injector(tmp_path_factory):
    return without_injector(BLOCK, tmp_path_factory.mktemp("no_injector"))


def test_block_noise_at_default_options():
    found = block("tempsweep", option_line="")
    assert found["on_state"] == 1
    assert found["noise_uv"] > 0.1
    assert "inl_c" not in found
    assert found["slope_mv_c"] < 0


def test_block_noise_at_project_options():
    found = block("tempsweep")
    assert found["on_state"] == 1
    assert found["noise_uv"] < 0.1
    assert found["inl_c"] > 0
    assert found["idd_min_ua"] >= 0.02


SEEDED = ("tempsweep", "tempsweep_wide", "search_feasible")


def assert_on(deck, found):
    # search_feasible prints its floor in place of on_state
    if deck == "search_feasible":
        assert found["idd_min_na"] >= 20
    else:
        assert found["on_state"] == 1


@pytest.mark.parametrize("deck", SEEDED)
@pytest.mark.parametrize("process", PROCESSES)
def test_block_sweep_takes_no_gmin_stepping(tmp_path, deck, process, listed_miss):
    # The seeds from the block's own operating point bring every fresh operating
    # point of the sweep in by direct Newton.
    found = block(deck, process=process, folder=tmp_path)
    assert_on(deck, found)
    steps = gmin_steps((tmp_path / "run.log").read_text())
    listed_miss(f"gmin_{deck}_{process}", steps == 0, f"{steps} gmin steppings")


@pytest.mark.parametrize("deck", SEEDED)
@pytest.mark.parametrize("process", PROCESSES)
def test_block_sample_sweep_takes_no_gmin_stepping(tmp_path, deck, process, listed_miss):
    found = block(deck, process=process, seed=11, folder=tmp_path)
    assert_on(deck, found)
    steps = gmin_steps((tmp_path / "run.log").read_text())
    listed_miss(f"gmin_{deck}_{process}_sample", steps == 0, f"{steps} gmin steppings in mismatch sample 11")


@pytest.mark.parametrize("seed, case", [(None, "gmin_supply"), (11, "gmin_supply_sample")])
def test_supply_sweeps_take_no_gmin_stepping(tmp_path, seed, case, listed_miss):
    # The VDD sweeps at thirteen temperatures start from the seeds of 0 C and 3.3 V.
    steps = {}
    for process in PROCESSES:
        found = block("supply", process=process, folder=tmp_path / process, **({"seed": seed} if seed else {}))
        assert_on("supply", found)
        steps[process] = gmin_steps((tmp_path / process / "run.log").read_text())
    listed_miss(case, not any(steps.values()), f"gmin steppings by corner: {steps}")


def test_block_sweep_solves_every_point_afresh(tmp_path):
    # With noopiter an operating point goes straight to gmin stepping, so one stepping
    # at the seeding point and at each of the 121 points shows that hsa starts every
    # point from scratch.
    found = block("tempsweep", option_line=options() + " noopiter", folder=tmp_path)
    assert found["on_state"] == 1
    assert gmin_steps((tmp_path / "run.log").read_text()) == 1 + 121


def test_block_floor_at_ff_hot():
    # The tempsweep deck sweeps its own range whatever the corner temperature, so the
    # wide range carries its figures to 125 C.
    found = block("tempsweep", process="ff", temp=125)
    assert found["on_state"] == 1
    assert found["idd_min_ua"] >= 0.02

    wide = block("tempsweep_wide", process="ff")
    assert wide["on_state"] == 1
    assert "inl_c" in wide

    current = block("current", process="ff", temp=125)
    assert current["on_state"] == 1
    assert current["idd_ua"] >= 0.02


def test_block_startup_settles():
    found = block("startup")
    assert found["on_state"] == 1
    assert 0 < found["settle_us"] < 300


def test_block_startup_without_injector(no_injector):
    assert block("startup", no_injector) == {"on_state": 0}


def test_block_startup_zero_without_injector(no_injector):
    assert block("startup_zero", no_injector) == {"on_state": 0}
