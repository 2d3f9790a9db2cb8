import math

import numpy as np
import pytest

from model.measure import MeasurementError, bandwidth_and_peaking, largest_difference_pct, lock_figure


def second_order(natural_hz, damping, frequency):
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * natural_hz
    return np.abs(wn ** 2 / (s ** 2 + 2 * damping * wn * s + wn ** 2))


FREQUENCY = np.logspace(4, 9, 4000)


def test_butterworth_bandwidth_is_the_natural_frequency():
    bandwidth, peaking = bandwidth_and_peaking(FREQUENCY, second_order(8e6, 1 / math.sqrt(2), FREQUENCY))
    assert bandwidth == pytest.approx(8e6, rel=0.005)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_underdamped_bandwidth_and_peaking():
    damping = 0.5
    bandwidth, peaking = bandwidth_and_peaking(FREQUENCY, second_order(5e6, damping, FREQUENCY))
    expected = 5e6 * math.sqrt(1 - 2 * damping ** 2 + math.sqrt(4 * damping ** 4 - 4 * damping ** 2 + 2))
    assert bandwidth == pytest.approx(expected, rel=0.005)
    assert peaking == pytest.approx(-20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2)), abs=0.01)


def test_response_scaled_at_low_frequency_keeps_its_figures():
    magnitude = 32 * second_order(7e6, 0.6, FREQUENCY)
    bandwidth, _ = bandwidth_and_peaking(FREQUENCY, magnitude)
    half, _ = bandwidth_and_peaking(FREQUENCY, 32 * second_order(3.5e6, 0.6, FREQUENCY))
    assert bandwidth / half == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("change", ["nan", "falling", "short", "negative", "flat", "length"])
def test_garbled_response_raises(change):
    frequency = FREQUENCY.copy()
    magnitude = second_order(8e6, 0.7, FREQUENCY)
    if change == "nan":
        magnitude[100] = np.nan
    elif change == "falling":
        frequency = frequency[::-1]
    elif change == "short":
        frequency, magnitude = frequency[:5], magnitude[:5]
    elif change == "negative":
        magnitude[10] = -1
    elif change == "flat":
        magnitude = np.ones_like(frequency)
    elif change == "length":
        magnitude = magnitude[:-1]
    with pytest.raises(MeasurementError):
        bandwidth_and_peaking(frequency, magnitude)


def test_lock_figure_of_a_locked_run():
    assert lock_figure(dict(locked=True, err=False, lock_us=34.78, band=47, icp=37)) == pytest.approx(34.78)


@pytest.mark.parametrize("result", [
    None,
    dict(locked=False, err=False, lock_us=None),
    dict(locked=True, err=True, lock_us=30.0),
    dict(locked=True, err=False, lock_us=None),
    dict(locked=True, err=False, lock_us=0.0),
    dict(locked=True, err=False, lock_us=float("nan")),
    dict(locked=True, err=False, lock_us="34"),
    dict(locked="yes", err=False, lock_us=34.0),
    dict(err=False, lock_us=34.0),
])
def test_missing_or_failed_lock_raises(result):
    with pytest.raises(MeasurementError):
        lock_figure(result)


def test_model_error_against_the_reference_run():
    model = [200e-12, 150e-12, 60e-12, 10e-12]
    reference = [200e-12, 130e-12, 40e-12, 0.0]
    assert largest_difference_pct(model, reference) == pytest.approx(10.0)


def test_model_error_scales_by_the_reference_in_both_orders():
    first = [0.0, 10e-12, 20e-12]
    second = [0.0, 5e-12, 40e-12]
    assert largest_difference_pct(first, second) == pytest.approx(50.0)
    assert largest_difference_pct(second, first) == pytest.approx(100.0)


@pytest.mark.parametrize("model, reference", [([1e-12, 2e-12], [1e-12]), ([1e-12], [0.0]),
                                              ([np.nan], [1e-12]), ([], []), (None, [1e-12])])
def test_garbled_runs_raise(model, reference):
    with pytest.raises(MeasurementError):
        largest_difference_pct(model, reference)
