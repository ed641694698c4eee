# ==============================================================================
#  test_solver_study.py    comparison rule of the solver study
# ==============================================================================

import importlib.util

import pytest

from lirtas import ROOT

SPEC = importlib.util.spec_from_file_location("solver_study", ROOT / "benchmarks" / "solver_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

# figure, value before, bound
FIGURES = [
    ("inl_c",      0.413921, 1e-4),
    ("shift_c",    0.052,    1e-4),
    ("slope_mv_c", -2.2202,  1e-4),
    ("settle_us",  65.5939,  0.2),
    ("idd_ua",     1.61,     1e-4),
    ("idd_min_ua", 1.50267,  1e-4),
    ("idd_min_na", 1502.67,  0.1),
    ("shift_mv",   0.115,    1e-4),
    ("out_min_v",  1.08387,  1e-4),
    ("room_m1",    0.21,     1e-4),
    ("room_m5c",   0.35,     1e-4),
    ("noise_uv",   0.002,    0.01),
]


def judged(before, after):
    rows = study.compare(before, after)
    assert len(rows) == 1
    return rows[0].passed


@pytest.mark.parametrize("figure, value, bound", FIGURES)
@pytest.mark.parametrize("fraction, passed", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_difference_against_bound(figure, value, bound, fraction, passed):
    assert judged({figure: [value]}, {figure: [value + fraction * bound]}) is passed


def test_on_state_must_be_equal():
    assert judged({"on_state": [1.0]}, {"on_state": [1.0]})
    assert not judged({"on_state": [1.0]}, {"on_state": [0.0]})


@pytest.mark.parametrize("before, after", [({"inl_c": [0.41]}, {}), ({}, {"inl_c": [0.41]})])
def test_figure_on_one_side_fails(before, after):
    assert not judged(before, after)


def test_figure_without_bound_fails():
    assert not judged({"vout_v": [1.2]}, {"vout_v": [1.2]})


def test_noise_above_its_limit_after_fails():
    assert not judged({"noise_uv": [0.095]}, {"noise_uv": [0.102]})
    assert judged({"noise_uv": [0.095]}, {"noise_uv": [0.099]})


def test_unparsed_number_fails():
    assert not judged({"inl_c": [float("nan")]}, {"inl_c": [0.41]})
