import math

import numpy as np
import pytest

from loop import measure
from loop.measure import MeasurementError


def square(period, delay, stop, step=1e-12, rise=30e-12, high=1.2):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period) / period
    value = np.where(phase < 0.5, high, 0.0)
    # finite edges
    kernel = max(1, int(rise / step))
    value = np.convolve(value, np.ones(kernel) / kernel, mode="same")
    return time, value


def test_rising_edges_of_known_square():
    time, value = square(5e-9, 1e-9, 50e-9)
    found = measure.edges(time, value, 0.6, rising=True)
    assert found.size >= 9
    assert np.allclose(np.diff(found), 5e-9, atol=2e-12)
    assert found[0] == pytest.approx(1e-9, abs=3e-12)


def test_falling_edges_sit_half_a_period_later():
    time, value = square(5e-9, 1e-9, 50e-9)
    rising = measure.edges(time, value, 0.6, rising=True)
    falling = measure.edges(time, value, 0.6, rising=False)
    later = falling[falling > rising[0]][0]
    assert later - rising[0] == pytest.approx(2.5e-9, abs=3e-12)


def test_edges_interpolate_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.2])
    assert measure.edges(time, value, 0.3)[0] == pytest.approx(1.25e-9)


@pytest.mark.parametrize("time,value", [
    ([0.0, 1.0, 0.5], [0, 1, 0]),
    ([0.0, 1.0, 2.0], [0, float("nan"), 1]),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0, 1]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasurementError):
        measure.edges(time, value, 0.5)


def test_pair_errors_sign_follows_late_feedback():
    reference = np.arange(10) * 5e-9
    feedback = reference + 100e-12
    errors = measure.pair_errors(reference, feedback, 5e-9)
    assert np.allclose(errors, 100e-12)
    errors = measure.pair_errors(feedback, reference, 5e-9)
    assert np.allclose(errors, -100e-12)


def test_missing_feedback_edge_fails():
    reference = np.arange(10) * 5e-9
    feedback = np.delete(reference + 50e-12, 4)
    with pytest.raises(MeasurementError):
        measure.pair_errors(reference, feedback, 5e-9)


def test_settled_deviation_and_offset():
    errors = np.concatenate((np.full(30, 200e-12), 5e-12 + 3e-12 * np.sin(np.arange(20))))
    deviation = measure.settled_deviation(errors, 20)
    assert deviation == pytest.approx(np.max(np.abs(3e-12 * np.sin(np.arange(20)) - np.mean(3e-12 * np.sin(np.arange(20))))), rel=1e-9)
    assert 2.5e-12 < deviation < 3.5e-12
    assert measure.static_offset(errors, 20) == pytest.approx(abs(np.mean(errors[-20:])), rel=1e-9)
    assert measure.static_offset(-errors, 20) == pytest.approx(measure.static_offset(errors, 20))


def test_deviation_picks_the_worst_in_either_order():
    errors = np.zeros(20)
    errors[3] = 8e-12
    errors[15] = -4e-12
    forward = measure.settled_deviation(errors, 20)
    backward = measure.settled_deviation(errors[::-1], 20)
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(8e-12 - errors.mean())


def test_too_few_errors_fails():
    with pytest.raises(MeasurementError):
        measure.settled_deviation(np.zeros(19), 20)
    with pytest.raises(MeasurementError):
        measure.static_offset(np.zeros(5), 20)


def test_ratio_of_known_clocks():
    reference = np.arange(0, 30) * 5e-9 + 0.3e-9
    oscillator = np.arange(0, 30 * 32 + 40) * (5e-9 / 32) + 0.01e-9
    assert measure.ratio(oscillator, reference, 20) == pytest.approx(32.0, abs=1e-6)
    slow = np.arange(0, 30 * 32 + 40) * (5e-9 / 31.9) + 0.01e-9
    assert measure.ratio(slow, reference, 20) == pytest.approx(31.9, abs=1e-6)


def test_ratio_catches_a_halved_oscillator():
    reference = np.arange(0, 30) * 5e-9
    oscillator = np.arange(0, 30 * 16 + 40) * (5e-9 / 16)
    assert measure.ratio(oscillator, reference, 20) == pytest.approx(16.0, abs=1e-6)
    oscillator = np.arange(0, 30 * 64 + 40) * (5e-9 / 64)
    assert measure.ratio(oscillator, reference, 20) == pytest.approx(64.0, abs=1e-6)


def test_ratio_needs_enough_reference_cycles():
    with pytest.raises(MeasurementError):
        measure.ratio(np.arange(100) * 1e-10, np.arange(5) * 5e-9, 20)


def test_correction_sign():
    assert measure.correction_sign(200e-12, 0.60, 0.61) == 1
    assert measure.correction_sign(200e-12, 0.60, 0.59) == -1
    assert measure.correction_sign(-200e-12, 0.60, 0.59) == 1
    assert measure.correction_sign(-200e-12, 0.60, 0.61) == -1
    assert measure.correction_sign(200e-12, 0.60, 0.59, gain_sign=-1) == 1


@pytest.mark.parametrize("args", [
    (0.0, 0.6, 0.61), (1e-10, 0.6, 0.6), (float("nan"), 0.6, 0.61), (1e-10, None, 0.6),
])
def test_correction_sign_refuses_bad_input(args):
    with pytest.raises(MeasurementError):
        measure.correction_sign(*args)


def test_mean_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -10e-3 - 5e-3 * np.sin(2 * math.pi * time / 1e-9)
    assert measure.mean_power(time, current, 1.2, 0, 10e-9) == pytest.approx(12e-3, rel=1e-4)
    assert measure.mean_power(time, 2 * current, 1.2, 0, 10e-9) == pytest.approx(24e-3, rel=1e-4)


def test_mean_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, -np.ones(11), 1.2, 0, 20e-9)
