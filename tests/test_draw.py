# ==============================================================================
#  test_draw.py    mismatch draws of the start-up benches
# ==============================================================================

import math

import pytest

from lirtas import ROOT, InputError
from lirtas.draw import Sample, draw, summary, text
from lirtas.spice import run_bench
from lirtas.topology import resolve

BLOCK = resolve("tsense_p")


def on(seed, settle):
    return Sample(seed, {"on_state": 1.0, "settle_us": settle})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_samples_in_either_order(order):
    found = summary([on(1, 80.0), on(2, 92.5), on(3, 85.0)][::order], "startup_zero")
    assert (found.worst, found.worst_seed) == (92.5, 2)
    assert found.mean == pytest.approx(85.8333, abs=1e-4) and found.met


@pytest.mark.parametrize("settle, past", [(100.0, []), (100.01, [2])])
def test_sample_just_past_the_row(settle, past):
    found = summary([on(1, 80.0), on(2, settle)], "startup_zero")
    assert found.past == past and found.met is (not past)


def test_zero_state_and_failed_runs_are_counted_and_named():
    samples = [on(1, 80.0), Sample(2, {"on_state": 0.0}), Sample(3, error="ngspice failed: timestep too small"),
               Sample(4, {"on_state": 1.0})]
    found = summary(samples, "startup_zero")
    assert found.off == [2] and [seed for seed, _ in found.failed] == [3, 4] and not found.met
    report = text(BLOCK, "startup_zero", "ss", -20, 3.0, samples, found)
    assert "zero state: 1 (2)" in report and "seed 3: ngspice failed" in report and "no settle_us printed" in report
    assert report.rstrip().endswith("missed by 3 samples")


@pytest.mark.parametrize("change, field", [({"bench": "tempsweep"}, "bench 'tempsweep'"),
                                           ({"corner": "nokit"}, "corner 'nokit'"),
                                           ({"samples": 0}, "samples 0"),
                                           ({"cell": "absent.spice"}, "absent.spice: no such cell netlist")])
def test_bad_input_fails_and_names_it(change, field):
    settings = dict(bench="startup_zero", cell=str(BLOCK.netlist), corner="ss", samples=2) | change
    with pytest.raises(InputError, match=field):
        draw(BLOCK, settings["bench"], settings["cell"], settings["corner"], -20, 3.0, settings["samples"])


def test_draw_applies_each_seed(tmp_path):
    """Second simulation: a sample's figure against the bench run alone with the same
    seed, and two seeds apart from each other and from the nominal run."""
    samples = draw(BLOCK, "startup_zero", BLOCK.netlist, "ss", -20, 3.0, 2, workers=2, folder=tmp_path)
    deck = ROOT / "benches/tsense_p/startup_zero.sp"
    alone = run_bench(deck, BLOCK.netlist, "ss", -20, 3.0, seed=samples[1].seed)
    nominal = run_bench(deck, BLOCK.netlist, "ss", -20, 3.0)
    first, second = (sample.figures["settle_us"] for sample in samples)
    assert second == pytest.approx(alone["settle_us"][-1], abs=1e-9)
    assert abs(first - second) > 0.01 and abs(second - nominal["settle_us"][-1]) > 0.01
    assert (tmp_path / "worker0" / "run.log").is_file()
    assert all(math.isfinite(value) for value in (first, second))
