import numpy as np
import pytest

from model.measure import MeasurementError, offset_drift, pulse_offset

ERRORS = np.arange(-25e-12, 30e-12, 10e-12)
SLOPE = 250e-6


def charges(offset, down_slope=SLOPE, up_slope=SLOPE):
    """Net charge per cycle of a pump whose zero lies at offset, with its own slope on each side."""
    past = ERRORS - offset
    return np.where(past > 0, up_slope, down_slope) * past


@pytest.mark.parametrize("offset", [12e-12, -17e-12])
def test_offset_of_both_signs(offset):
    assert pulse_offset(ERRORS, charges(offset)) == pytest.approx(offset, abs=1e-15)


def test_offset_with_unequal_up_and_down_slopes():
    assert pulse_offset(ERRORS, charges(-9e-12, 0.56 * SLOPE, 0.64 * SLOPE)) == pytest.approx(-9e-12, abs=1e-12)


def test_offset_beyond_the_swept_errors_is_extrapolated():
    assert pulse_offset(ERRORS, charges(40e-12)) == pytest.approx(40e-12, abs=1e-15)


def test_offset_scatter_does_not_move_the_zero_much():
    noise = np.array([0.3, -0.2, 0.1, -0.3, 0.2, -0.1]) * 1e-15
    assert pulse_offset(ERRORS, charges(5e-12) + noise) == pytest.approx(5e-12, abs=0.5e-12)


@pytest.mark.parametrize("change", ["nan", "short", "length", "flat", "falling", "far", "text"])
def test_garbled_pulse_runs_raise(change):
    errors, values = ERRORS.copy(), charges(3e-12)
    if change == "nan":
        values[2] = np.nan
    elif change == "short":
        errors, values = errors[:3], values[:3]
    elif change == "length":
        values = values[:-1]
    elif change == "flat":
        errors = np.full_like(errors, 5e-12)
    elif change == "falling":
        values = -values
    elif change == "far":
        values = charges(200e-12)
    elif change == "text":
        values = ["a"] * errors.size
    with pytest.raises(MeasurementError):
        pulse_offset(errors, values)


@pytest.mark.parametrize("pair, expected", [((-9.4e-12, 4.5e-12), 9.4e-12), ((3e-12, -20e-12), 20e-12),
                                            ((7e-12, 2e-12), 7e-12)])
def test_drift_takes_the_larger_magnitude_in_either_order(pair, expected):
    assert offset_drift(list(pair)) == pytest.approx(expected)
    assert offset_drift(list(reversed(pair))) == pytest.approx(expected)


@pytest.mark.parametrize("offsets", [[], [3e-12], [3e-12, float("nan")], [3e-12, None], "12"])
def test_drift_needs_two_finite_offsets(offsets):
    with pytest.raises(MeasurementError):
        offset_drift(offsets)
