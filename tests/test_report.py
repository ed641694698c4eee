# ==============================================================================
#  test_report.py    side-by-side report of start, engine and searched points
# ==============================================================================

import pytest

from lirtas import InputError
from lirtas.engine import Check, Prediction
from lirtas.report import Column, held, predictions


def column(name, measured, predicted, simulated=1e-6, engine=1e-6):
    figures = {} if measured is None else {("tempsweep", "tt"): {"inl_c": [measured]}}
    return Column(name, f"{name}.toml", figures, Check("d2VO1/dT2", engine, simulated),
                  Prediction((-20.0, 40.0, 100.0), (0.0, 0.0, 0.0), -2e-3, -2e-3, 0.0, predicted))


def test_prediction_rows_of_the_engine_and_searched_points():
    found = [column("start", 0.3, 5.0), column("engine", 0.5, 0.61), column("searched", 0.4, 0.45)]
    # the start point's prediction is not held; the engine point is past 20 %
    assert predictions(found) == [("engine", 0.61, 0.5, False), ("searched", 0.45, 0.4, True)]


def test_prediction_rows_without_a_tempsweep_figure_fail():
    found = [column("start", 0.3, 0.3), column("engine", None, 0.5)]
    with pytest.raises(InputError, match="tempsweep at tt printed no inl_c"):
        predictions(found)


def test_engine_error_held_to_a_tenth_of_the_start_point():
    found = [column("start", 0.3, 0.3, simulated=-2e-6), column("engine", 0.5, 0.5, simulated=1e-6, engine=1.19e-6),
             column("searched", 0.4, 0.4, simulated=1e-6, engine=1.21e-6)]
    assert [met for *_, met in held(found)] == [True, False]
