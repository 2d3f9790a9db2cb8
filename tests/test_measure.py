import math

import numpy as np
import pytest

from base import measure
from base.measure import MeasurementError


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


def test_mean_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -10e-3 - 5e-3 * np.sin(2 * math.pi * time / 1e-9)
    assert measure.mean_power(time, current, 1.2, 0, 10e-9) == pytest.approx(12e-3, rel=1e-4)
    assert measure.mean_power(time, 2 * current, 1.2, 0, 10e-9) == pytest.approx(24e-3, rel=1e-4)


def test_mean_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, -np.ones(11), 1.2, 0, 20e-9)


def test_settled_mean_keeps_its_sign():
    errors = np.concatenate((np.full(10, 50e-12), np.full(20, -12e-12)))
    assert measure.settled_mean(errors, 20) == pytest.approx(-12e-12)
    assert measure.settled_mean(-errors, 20) == pytest.approx(12e-12)
    assert measure.static_offset(errors, 20) == pytest.approx(12e-12)
    with pytest.raises(MeasurementError):
        measure.settled_mean(errors[:19], 20)


def test_cycle_means_remove_the_ripple():
    time = np.arange(0, 4e-9, 0.5e-12)
    period = 1 / 6.4e9
    value = 0.6 + 0.025 * np.sin(2 * math.pi * 2 * time / period) + 1e6 * np.where(time > 2e-9, 1e-9, 0)
    cycles = np.arange(0, 4e-9, period)
    before = measure.cycle_means(time, value, cycles, 0.5e-9, 1.9e-9)
    after = measure.cycle_means(time, value, cycles, 2.1e-9, 3.5e-9)
    assert np.allclose(before, 0.6, atol=2e-5)
    assert np.allclose(after, 0.601, atol=2e-5)
    # a window of a partial cycle at each end would leave about 1 mV of ripple
    assert np.mean(value[(time > 0.5e-9) & (time < 1.9e-9)]) != pytest.approx(0.6, abs=2e-5)


def test_cycle_means_refuse_short_or_outside_windows():
    time = np.linspace(0, 1e-9, 101)
    value = np.ones(101)
    with pytest.raises(MeasurementError):
        measure.cycle_means(time, value, [0.1e-9, 0.2e-9], 0, 1e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_means(time, value, [0.5e-9, 1.0e-9, 1.5e-9], 0, 2e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_means(time, value[:-1], [0.1e-9, 0.2e-9, 0.3e-9], 0, 1e-9)


def test_trap_corrected_frequency():
    # a 4 ps step makes a 6.4 GHz tank run at atan(pi*f*h)/(pi*h)
    true = 6.4e9
    step = 4e-12
    simulated = math.atan(math.pi * true * step) / (math.pi * step)
    assert simulated == pytest.approx(true * (1 - 0.00215), rel=2e-4)
    assert measure.trap_corrected(simulated, np.full(100, step)) == pytest.approx(true, rel=1e-9)
    # steps of half the length count for an eighth of the lag each
    assert measure.trap_corrected(simulated, np.full(100, step / 2)) < true


@pytest.mark.parametrize("measured,steps", [
    (6.4e9, []), (6.4e9, [4e-12, 0.0]), (float("nan"), [4e-12]), (-1.0, [4e-12]), (6.4e9, [80e-12]),
])
def test_trap_corrected_refuses_bad_input(measured, steps):
    with pytest.raises(MeasurementError):
        measure.trap_corrected(measured, steps)


def stepped_filter(charges, capacitances=(0.61e-12, 16e-12, 0.27e-12)):
    """Filter nodes that share each event's charge equally in voltage, with ripple."""
    period = 5e-9
    time = np.arange(0, (len(charges) + 1) * period + 1e-9, 1e-12)
    cycle = 1 / 6.4e9
    total = sum(capacitances)
    level = 0.6 + np.zeros_like(time)
    for index, charge in enumerate(charges):
        level += np.where(time > (index + 1) * period + 0.2e-9, charge / total, 0.0)
    ripple = 0.02 * np.sin(2 * math.pi * 2 * time / cycle)
    voltages = [level + ripple, level, level - ripple]
    reference_edges = period * (1 + np.arange(len(charges) + 1))
    return time, voltages, list(capacitances), np.arange(0, time[-1], cycle), reference_edges


def test_filter_charges_known_answer():
    charges = np.array([2e-15, -1e-15, 0.5e-15, 0.0, 3e-15])
    time, voltages, capacitances, cycles, edges = stepped_filter(charges)
    found = measure.filter_charges(time, voltages, capacitances, cycles, edges, 1.2e-9, 0.3e-9)
    assert np.allclose(found, charges, atol=2e-18)
    # leaving out C2 misses most of every event's charge
    small = measure.filter_charges(time, voltages[:1], capacitances[:1], cycles, edges, 1.2e-9, 0.3e-9)
    assert np.all(np.abs(small[charges != 0]) < 0.1 * np.abs(charges[charges != 0]))


def test_filter_charges_refuse_unmatched_inputs():
    time, voltages, capacitances, cycles, edges = stepped_filter([1e-15, 1e-15])
    with pytest.raises(MeasurementError):
        measure.filter_charges(time, voltages, capacitances[:2], cycles, edges, 1.2e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        measure.filter_charges(time, voltages, capacitances, cycles, edges[:1], 1.2e-9, 0.3e-9)


def test_charge_line_slope_and_zero():
    errors = np.array([-20e-12, -18e-12, -16e-12, -14e-12, -12e-12])
    charges = 0.26e-3 * (errors + 21e-12) + np.array([1, -1, 2, -2, 0]) * 1e-18
    slope, zero = measure.charge_line(errors, charges)
    assert slope == pytest.approx(0.26e-3, rel=0.02)
    assert zero == pytest.approx(-21e-12, abs=0.1e-12)
    # a pump wired the wrong way round gives the opposite slope, in either order
    slope, zero = measure.charge_line(errors[::-1], -charges[::-1])
    assert slope == pytest.approx(-0.26e-3, rel=0.02)
    assert zero == pytest.approx(-21e-12, abs=0.1e-12)


@pytest.mark.parametrize("errors,charges", [
    ([-20e-12, -18e-12, -16e-12], [1e-16, 2e-16, 3e-16]),
    ([-20e-12] * 5, [1e-16, 2e-16, 3e-16, 4e-16, 5e-16]),
    ([-20e-12, -18e-12, -16e-12, -14e-12], [1e-16, -1e-16, 1e-16, -1e-16]),
    ([-20e-12, -18e-12, float("nan"), -14e-12], [1e-16, 2e-16, 3e-16, 4e-16]),
    ([-20e-12, -18e-12, -16e-12, -14e-12], [1e-16, 2e-16, 3e-16]),
])
def test_charge_line_refuses_no_slope_or_garbled_input(errors, charges):
    with pytest.raises(MeasurementError):
        measure.charge_line(errors, charges)


def test_fit_point_known_answer():
    time = np.arange(0, 8e-9, 4e-12)
    phase = 2 * np.pi * 6.39e9 * time
    wave = {"v(tp)": 1.2 + 0.3 * np.sin(phase), "v(tn)": 1.2 - 0.3 * np.sin(phase),
            "v(vtune)": 0.61 + 0.02 * np.sin(2 * phase)}
    point = measure.fit_point(time, wave, 8e-9, 3e-9)
    assert point["simulated"] == pytest.approx(6.39e9, rel=1e-6)
    assert point["circuit"] == pytest.approx(6.39e9 * 1.00216, rel=2e-4)
    assert point["vtune"] == pytest.approx(0.61, abs=1e-5)


def test_load_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "waves.txt"
    with pytest.raises(MeasurementError):
        measure.load(path, ["v(a)"])
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError):
        measure.load(path, ["v(a)", "v(b)", "v(c)"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        measure.load(path, ["v(a)", "v(b)"])
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, wave = measure.load(path, ["v(a)", "v(b)"])
    assert wave["v(b)"][1] == 2.5
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n1e-9 1.7 1e-9 2.7\n2e-9 1.9 2e-9 2.9\n")
    time, wave = measure.load(path, ["v(a)", "v(b)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert wave["v(a)"][1] == 1.7
    path.write_text("0 1 0 2\n2e-9 1.5 2e-9 2.5\n1e-9 1.7 1e-9 2.7\n")
    with pytest.raises(MeasurementError):
        measure.load(path, ["v(a)", "v(b)"])
