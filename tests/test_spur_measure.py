import math

import numpy as np
import pytest

from base.measure import MeasurementError
from spur import bench, measure
from verif.measure import trim_constant

REFERENCE = 200e6
PERIOD = 1 / REFERENCE
GAIN = 200e6


def uneven_time(stop, step=20e-12, seed=3):
    # ngspice's own steps are uneven, so the tests are too
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def ripple(time, components, level=0.57):
    value = np.full(time.size, level)
    for frequency, amplitude, phase in components:
        value += amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return value


def spur_of(components, gain=GAIN, start=20e-9, cycles=10):
    time = uneven_time(start + cycles * PERIOD + 5e-9)
    return measure.reference_spur(time, ripple(time, components), gain, REFERENCE, start,
                                  start + cycles * PERIOD)


def test_known_ripple_gives_known_sideband():
    # 2 mV at 200 MHz with 200 MHz/V: beta/2 = 200e6 * 2e-3 / 400e6 = 1e-3
    figures = spur_of([(REFERENCE, 2e-3, 0.4)])
    assert figures["ripple_v"] == pytest.approx(2e-3, rel=1e-4)
    assert figures["spur_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["mean_v"] == pytest.approx(0.57, abs=1e-6)


def test_factor_of_two_in_amplitude_and_gain_shows():
    base = spur_of([(REFERENCE, 2e-3, 0.0)])["spur_dbc"]
    doubled = spur_of([(REFERENCE, 4e-3, 0.0)])["spur_dbc"]
    faster = spur_of([(REFERENCE, 2e-3, 0.0)], gain=2 * GAIN)["spur_dbc"]
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.01)
    assert faster - base == pytest.approx(20 * math.log10(2), abs=0.01)


def test_second_harmonic_counts_at_twice_the_offset():
    figures = spur_of([(REFERENCE, 1e-3, 0.0), (2 * REFERENCE, 3e-3, 1.0)])
    # straight segments of up to 20 ps shave about 1e-4 off a 400 MHz sine
    assert figures["second_v"] == pytest.approx(3e-3, rel=1e-3)
    assert figures["second_dbc"] == pytest.approx(20 * math.log10(GAIN * 3e-3 / (4 * REFERENCE)), abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(GAIN * 1e-3 / (2 * REFERENCE)), abs=0.01)


@pytest.mark.parametrize("frequency", [2 * REFERENCE, REFERENCE / 2, 180e6])
def test_ripple_at_another_frequency_is_not_the_spur(frequency):
    figures = spur_of([(REFERENCE, 1e-6, 0.0), (frequency, 5e-3, 0.3)])
    assert figures["ripple_v"] == pytest.approx(1e-6, abs=2e-8)
    assert figures["spur_dbc"] < -110


def test_slow_drift_stays_out_of_the_spur():
    time = uneven_time(80e-9)
    value = 0.57 + 1e-4 * time / 80e-9 + 1e-3 * np.sin(2 * math.pi * REFERENCE * time)
    amplitude = abs(measure.component(time, value, REFERENCE, 20e-9, 70e-9))
    # a ramp of 62.5 uV over ten cycles leaks 62.5 uV / (10 pi) at the tenth harmonic of the window
    assert amplitude == pytest.approx(1e-3, abs=5e-6)


@pytest.mark.parametrize("stop", [20e-9 + 10.5 * PERIOD, 20e-9 + 0.5 * PERIOD, 20e-9 + 10 * PERIOD + 1e-12])
def test_window_of_partial_cycles_fails(stop):
    time = uneven_time(100e-9)
    with pytest.raises(MeasurementError):
        measure.reference_spur(time, ripple(time, [(REFERENCE, 1e-3, 0.0)]), GAIN, REFERENCE,
                               20e-9, stop)


def test_window_outside_the_waveform_fails():
    time = uneven_time(60e-9)
    with pytest.raises(MeasurementError):
        measure.reference_spur(time, ripple(time, [(REFERENCE, 1e-3, 0.0)]), GAIN, REFERENCE,
                               20e-9, 20e-9 + 10 * PERIOD)


def test_coarse_time_step_fails():
    time = np.arange(0, 100e-9, 200e-12)
    with pytest.raises(MeasurementError):
        measure.reference_spur(time, ripple(time, [(REFERENCE, 1e-3, 0.0)]), GAIN, REFERENCE,
                               20e-9, 70e-9)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "shape", "empty"])
def test_garbled_waveform_fails(garble):
    time = uneven_time(100e-9)
    value = ripple(time, [(REFERENCE, 1e-3, 0.0)])
    if garble == "nan":
        value[len(value) // 2] = float("nan")
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    elif garble == "short":
        value = value[:-1]
    elif garble == "shape":
        value = np.vstack((value, value))
    else:
        time, value = np.array([]), np.array([])
    with pytest.raises(MeasurementError):
        measure.reference_spur(time, value, GAIN, REFERENCE, 20e-9, 70e-9)


@pytest.mark.parametrize("gain", [0.0, -GAIN, float("nan"), None])
def test_missing_or_wrong_gain_fails(gain):
    time = uneven_time(100e-9)
    with pytest.raises(MeasurementError):
        measure.reference_spur(time, ripple(time, [(REFERENCE, 1e-3, 0.0)]), gain, REFERENCE,
                               20e-9, 70e-9)


def test_flat_vtune_fails():
    time = uneven_time(100e-9)
    with pytest.raises(MeasurementError):
        measure.reference_spur(time, np.full(time.size, 0.57), GAIN, REFERENCE, 20e-9, 70e-9)


def test_trim_rule_known_answer():
    # 200 MHz/V over VDD/4 at 1.2 V is 60 MHz, 57.6 counts read as 58, so ICP 34 with K 2000
    assert bench.pump_code(6.37e9, 6.43e9, constant=2000) == (58, 34)
    assert bench.pump_code(6.37e9, 6.43e9, constant=2900)[1] == 50
    # the low bin's slower LCLK gives more counts for the same gain
    assert bench.pump_code(6.17e9, 6.23e9, reference_hz=193.75e6, constant=2000) == (59, 34)


def test_bench_takes_the_logic_trim_constant():
    assert bench.TRIM_K == trim_constant()


def test_trim_rule_clamps_and_refuses_a_falling_count():
    assert bench.pump_code(6.0e9, 6.5e9, constant=2000)[1] == 4
    assert bench.pump_code(6.4e9, 6.4011e9)[1] == 63
    with pytest.raises(MeasurementError):
        bench.pump_code(6.43e9, 6.37e9)
    with pytest.raises(MeasurementError):
        bench.pump_code(6.4e9, 6.4e9)


def test_lock_point_brackets_the_target():
    points = [dict(vtune=0.53, circuit=6.39e9), dict(vtune=0.61, circuit=6.41e9)]
    voltage, gain = bench.lock_point(points)
    assert gain == pytest.approx(250e6)
    assert voltage == pytest.approx(0.57)
    with pytest.raises(MeasurementError):
        bench.lock_point([dict(vtune=0.53, circuit=6.41e9), dict(vtune=0.61, circuit=6.42e9)])


def settling_case(vtune_step=0.0, edge_step=0.0, cycles=6, start=40e-9):
    # VTUNE ramps by vtune_step and the edge error by edge_step across the window,
    # under 5 mV of reference ripple
    time = uneven_time(start + cycles * PERIOD + 5e-9)
    ramp = np.clip((time - start) / (cycles * PERIOD), 0, 1)
    vtune = ripple(time, [(REFERENCE, 5e-3, 0.2)]) + vtune_step * ramp
    edges = start + PERIOD * np.arange(cycles + 1)
    errors = -10e-12 + edge_step * np.linspace(0, 1, cycles + 1)
    return time, vtune, edges, errors


def test_settled_window_passes():
    figures = measure.settling(*settling_case(vtune_step=0.4e-3, edge_step=1.5e-12))
    # a ramp over six cycles moves the first and last cycle means 5/6 of its height apart
    assert figures["vtune_drift_v"] == pytest.approx(0.4e-3 * 5 / 6, rel=1e-3)
    assert figures["edge_drift_s"] == pytest.approx(1.5e-12, rel=1e-9)
    assert figures["cycle_means_v"].size == 6
    measure.check_settled(figures)


def test_ripple_alone_gives_no_drift():
    figures = measure.settling(*settling_case())
    assert figures["vtune_drift_v"] < 1e-6
    assert figures["edge_drift_s"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_vtune_raises(sign):
    figures = measure.settling(*settling_case(vtune_step=sign * 6e-3))
    assert figures["vtune_drift_v"] == pytest.approx(5e-3, rel=1e-3)
    with pytest.raises(measure.NotSettled, match="VTUNE"):
        measure.check_settled(figures)


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_edge_error_raises(sign):
    figures = measure.settling(*settling_case(edge_step=sign * 4e-12))
    assert figures["edge_drift_s"] == pytest.approx(4e-12, rel=1e-9)
    with pytest.raises(measure.NotSettled, match="edge error"):
        measure.check_settled(figures)


@pytest.mark.parametrize("edge, vtune, moving", [
    (1e-12, 8e-3, "VTUNE"), (8e-12, 1e-3, "edge error"), (8e-12, 8e-3, "edge error.*VTUNE")])
def test_either_drift_alone_raises(edge, vtune, moving):
    with pytest.raises(measure.NotSettled, match=moving):
        measure.check_settled(dict(edge_drift_s=edge, vtune_drift_v=vtune))


def test_error_that_moves_and_returns_is_not_settled():
    time, vtune, edges, errors = settling_case()
    errors = errors + np.array([0, 2, 4, 4, 2, 0, 0]) * 1e-12
    with pytest.raises(measure.NotSettled):
        measure.check_settled(measure.settling(time, vtune, edges, errors))


@pytest.mark.parametrize("garble", ["short", "count", "nan_error", "nan_vtune", "order", "outside"])
def test_short_or_garbled_settling_input_raises(garble):
    time, vtune, edges, errors = settling_case()
    if garble == "short":
        edges, errors = edges[:2], errors[:2]
    elif garble == "count":
        errors = errors[:-1]
    elif garble == "nan_error":
        errors[3] = float("nan")
    elif garble == "nan_vtune":
        vtune[len(vtune) // 2] = float("nan")
    elif garble == "order":
        edges[2], edges[3] = edges[3], edges[2]
    else:
        edges = edges + 30e-9
    with pytest.raises(MeasurementError):
        measure.settling(time, vtune, edges, errors)


def test_garbled_settling_figures_raise():
    with pytest.raises(MeasurementError):
        measure.check_settled(dict(edge_drift_s=float("nan"), vtune_drift_v=0.0))
    with pytest.raises(MeasurementError):
        measure.check_settled(dict(edge_drift_s=0.0))
