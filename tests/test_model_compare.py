import numpy as np
import pytest

from model import compare
from model.params import ParameterError
from test_model_loop import synthetic

POINTS = [(0.3, 6.34e9), (0.45, 6.37e9), (0.6, 6.4e9), (0.75, 6.43e9), (0.9, 6.46e9)]


def blocks():
    params = synthetic()
    del params["oscillator"]
    params["delays"] = dict(reference=80e-12)
    params["filter"]["load"] = 20e-15
    return params


def test_error_holds_without_pump_current():
    params = compare.comparison_params(blocks(), 49, POINTS, 0.15e-12)
    errors = compare.edge_errors(params, 49, 0, 0.6, 150e-12, 1.5e-9, 12)
    assert errors == pytest.approx(np.full(12, 150e-12), abs=0.05e-12)


def test_error_walks_with_a_fast_oscillator():
    # 0.1% fast, so FDIV comes 5 ps earlier every reference cycle
    points = [(v, f * 1.001) for v, f in POINTS]
    params = compare.comparison_params(blocks(), 49, points, 0.15e-12)
    errors = compare.edge_errors(params, 49, 0, 0.6, 100e-12, 1.5e-9, 10)
    assert np.diff(errors) == pytest.approx(np.full(9, -5e-12 / 1.001), abs=0.05e-12)


def test_late_feedback_is_corrected():
    params = compare.comparison_params(blocks(), 49, POINTS, 0.15e-12)
    move, errors = compare.predicted_move(params, 49, 35, 0.6, 100e-12, 1.5e-9, cycles=10)
    assert move < -20e-12
    assert errors[0] == pytest.approx(100e-12, abs=2e-12)
    move, _ = compare.predicted_move(params, 49, 35, 0.6, -100e-12, 1.5e-9, cycles=10)
    assert move > 20e-12


def test_model_error_against_itself_and_a_scaled_run():
    params = compare.comparison_params(blocks(), 49, POINTS, 0.15e-12)
    model = compare.edge_errors(params, 49, 35, 0.6, -150e-12, 1.5e-9, 30)
    pct, _ = compare.model_error_pct(params, 49, 35, 0.6, -150e-12, 1.5e-9, model)
    assert pct == pytest.approx(0.0, abs=1e-6)
    pct, _ = compare.model_error_pct(params, 49, 35, 0.6, -150e-12, 1.5e-9, 2 * model)
    assert pct == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("points", [[(0.6, 6.4e9)], [(0.3, 6.4e9), (0.3, 6.5e9)], [(0.3, float("nan")), (0.6, 6.4e9)]])
def test_garbled_oscillator_points_raise(points):
    with pytest.raises(ParameterError):
        compare.comparison_params(blocks(), 49, points, 0.15e-12)


def test_unforced_start_pumps_from_the_first_edge():
    params = compare.comparison_params(blocks(), 49, POINTS, 0.15e-12)
    held = compare.edge_errors(params, 49, 0, 0.6, 50e-12, None, 4)
    assert held == pytest.approx(np.full(4, 50e-12), abs=0.05e-12)
    free = compare.edge_errors(params, 49, 35, 0.6, 50e-12, None, 4)
    assert free[0] == pytest.approx(50e-12, abs=0.05e-12)
    assert free[1] < free[0] and free[3] < free[0] - 5e-12
