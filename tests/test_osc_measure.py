import math

import numpy as np
import pytest

from osc import measure
from osc.bench import header_at
from osc.measure import MeasurementError


def sine(frequency, amplitude=0.5, stop=4e-9, step=1e-12, offset=0.0, phase=0.3):
    time = np.arange(0, stop, step)
    return time, offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def trapezoidal_tank(frequency, steps):
    """Lossless LC tank stepped by the trapezoidal rule, as ngspice's trap does."""
    omega = 2 * math.pi * frequency
    state = np.array([0.0, 1.0])
    matrix = np.array([[0.0, omega], [-omega, 0.0]])
    identity = np.eye(2)
    time = [0.0]
    values = [state[0]]
    for step in steps:
        state = np.linalg.solve(identity - step / 2 * matrix, (identity + step / 2 * matrix) @ state)
        time.append(time[-1] + step)
        values.append(state[0])
    return np.array(time), np.array(values)


def test_frequency_of_known_sine():
    time, value = sine(6.4e9)
    assert measure.frequency(time, value, 2e-9, 4e-9) == pytest.approx(6.4e9, rel=1e-5)
    time, value = sine(5.9e9)
    assert measure.frequency(time, value, 2e-9, 4e-9) == pytest.approx(5.9e9, rel=1e-5)


def test_frequency_refuses_a_drifting_oscillator():
    time = np.arange(0, 4e-9, 1e-12)
    # 1% chirp over the window
    value = np.sin(2 * math.pi * 6.4e9 * (time + 0.01 * time ** 2 / 4e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        measure.frequency(time, value, 2e-9, 4e-9)


def test_frequency_refuses_a_dead_oscillator():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError, match="not started"):
        measure.frequency(time, 1e-3 * np.ones_like(time), 2e-9, 4e-9)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "outside"])
def test_frequency_refuses_garbled_input(garble):
    time, value = sine(6.4e9)
    start, stop = 2e-9, 4e-9
    if garble == "nan":
        value[2500] = float("nan")
    elif garble == "backwards":
        time[2500] = time[2400]
    elif garble == "short":
        value = value[:-10]
    else:
        start, stop = 5e-9, 6e-9
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, start, stop)


@pytest.mark.parametrize("steps", [np.full(1000, 5e-12), np.tile([4e-12, 6e-12], 500),
                                   np.full(1300, 3e-12)])
def test_trap_correction_recovers_the_tank_frequency(steps):
    time, value = trapezoidal_tank(6.4e9, steps)
    start, stop = time[-1] / 2, time[-1]
    raw = measure.frequency(time, value, start, stop)
    assert raw < 6.4e9 * (1 - 1e-3)
    corrected = measure.trap_corrected(raw, measure.window_steps(time, start, stop))
    assert corrected == pytest.approx(6.4e9, rel=3e-5)


@pytest.mark.parametrize("steps", [[], [5e-12, -1e-12], [float("nan")], [80e-12]])
def test_trap_correction_refuses_bad_steps(steps):
    with pytest.raises(MeasurementError):
        measure.trap_corrected(6.4e9, steps)


def test_trap_correction_refuses_bad_frequency():
    with pytest.raises(MeasurementError):
        measure.trap_corrected(float("nan"), [5e-12])


def test_amplitude_least_and_peak_of_known_sine():
    time, value = sine(6.4e9, amplitude=0.25, offset=0.4)
    assert measure.amplitude(time, value, 2e-9, 4e-9) == pytest.approx(0.65, abs=1e-4)
    assert measure.peak(time, value, 2e-9, 4e-9) == pytest.approx(0.65, abs=1e-4)
    assert measure.least(time, value, 2e-9, 4e-9) == pytest.approx(0.15, abs=1e-4)


def test_amplitude_refuses_a_growing_swing():
    time, value = sine(6.4e9)
    value = value * (1 + time / 4e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        measure.amplitude(time, value, 2e-9, 4e-9)


def test_window_without_samples_fails():
    time, value = sine(6.4e9)
    with pytest.raises(MeasurementError):
        measure.least(time, value, 5e-9, 6e-9)


BAND = {0.3: 6.300e9, 0.9: 6.420e9}
NEXT = {0.3: 6.292e9, 0.9: 6.412e9}


def test_overlap_known_answer():
    # the next band's top 6.412 less the band's bottom 6.300, over an 8 MHz step
    assert measure.overlap_pct(BAND, NEXT) == pytest.approx(1400.0)


def test_overlap_of_a_gap_is_negative():
    band = {0.3: 6.300e9, 0.9: 6.310e9}
    next_band = {0.3: 6.280e9, 0.9: 6.290e9}
    assert measure.overlap_pct(band, next_band) == pytest.approx(-50.0)


def test_overlap_with_the_step_from_one_end():
    assert measure.overlap_pct({0.3: 6.300e9, 0.9: 6.420e9}, {0.9: 6.410e9}) == pytest.approx(1100.0)


def test_overlap_refuses_swapped_bands():
    with pytest.raises(MeasurementError, match="above"):
        measure.overlap_pct(NEXT, BAND)


@pytest.mark.parametrize("band,next_band", [
    ({0.9: 6.42e9}, NEXT),
    (BAND, {0.3: 6.292e9}),
    ({0.3: float("nan"), 0.9: 6.42e9}, NEXT),
    ({0.3: 6.42e9, 0.9: 6.30e9}, {0.3: 6.41e9, 0.9: 6.29e9}),
])
def test_overlap_refuses_missing_or_garbled_bands(band, next_band):
    with pytest.raises(MeasurementError):
        measure.overlap_pct(band, next_band)


# (10, 11) reads 1150% and (11, 12) 40 MHz over a 34 MHz step, then the reverse
WORST_LAST = {10: {0.3: 6.300e9, 0.9: 6.400e9}, 11: {0.3: 6.292e9, 0.9: 6.392e9},
              12: {0.3: 6.284e9, 0.9: 6.332e9}}
WORST_FIRST = {10: {0.3: 6.300e9, 0.9: 6.400e9}, 11: {0.3: 6.292e9, 0.9: 6.340e9},
               12: {0.3: 6.284e9, 0.9: 6.332e9}}


@pytest.mark.parametrize("curves,pair", [(WORST_LAST, (11, 12)), (WORST_FIRST, (10, 11))])
@pytest.mark.parametrize("order", [1, -1])
def test_least_overlap_picks_the_worst_pair_in_either_order(curves, pair, order):
    value, found = measure.least_overlap(curves, [(10, 11), (11, 12)][::order])
    assert value == pytest.approx(100 * 40 / 34)
    assert found == pair


@pytest.mark.parametrize("pairs", [[], [(10, 12)], [(11, 12), (12, 13)]])
def test_least_overlap_refuses_bad_pairs(pairs):
    curves = {10: BAND, 11: NEXT, 12: {0.3: 6.284e9, 0.9: 6.404e9}}
    with pytest.raises(MeasurementError):
        measure.least_overlap(curves, pairs)


VTUNES = [0.3, 0.45, 0.6, 0.75, 0.9]


def curve_with_gains(gains):
    frequencies = [6.3e9]
    for gain in gains:
        frequencies.append(frequencies[-1] + gain * 0.15)
    return frequencies


@pytest.mark.parametrize("gains", [[100e6, 200e6, 250e6, 150e6], [150e6, 250e6, 200e6, 100e6]])
def test_gain_spread_known_answer_in_either_order(gains):
    spread, found = measure.gain_spread(VTUNES, curve_with_gains(gains))
    assert spread == pytest.approx(2.5)
    assert np.allclose(found, gains)


@pytest.mark.parametrize("vtunes,frequencies", [
    ([0.3, 0.45, 0.45, 0.75, 0.9], curve_with_gains([1e8] * 4)),
    (VTUNES, curve_with_gains([1e8, -1e7, 1e8, 1e8])),
    (VTUNES, curve_with_gains([1e8] * 3)),
    (VTUNES[:2], curve_with_gains([1e8])),
    (VTUNES, [6.3e9, float("nan"), 6.34e9, 6.36e9, 6.38e9]),
])
def test_gain_spread_refuses_garbled_curves(vtunes, frequencies):
    with pytest.raises(MeasurementError):
        measure.gain_spread(vtunes, frequencies)


@pytest.mark.parametrize("vtune,margin", [(0.45, 150.0), (0.8, 100.0), (0.25, -50.0), (0.95, -50.0)])
def test_drift_margin_known_answers(vtune, margin):
    assert measure.drift_margin_mv(vtune) == pytest.approx(margin)


@pytest.mark.parametrize("vtune", [None, float("nan")])
def test_drift_margin_refuses_a_missing_voltage(vtune):
    with pytest.raises(MeasurementError):
        measure.drift_margin_mv(vtune)


def test_load_waves_reads_pairs_of_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n2e-12 1.6 2e-12 2.6\n")
    time, waves = measure.load_waves(path, ["v(a)", "v(b)"])
    assert np.allclose(time, [0, 1e-12, 2e-12])
    assert np.allclose(waves["v(b)"], [2, 2.5, 2.6])


@pytest.mark.parametrize("text,names", [
    (None, ["v(a)", "v(b)"]),
    ("0 1 0 2\n1e-12 1.5 1e-12 2.5\n", ["v(a)", "v(b)", "v(c)"]),
    ("0 1\n", ["v(a)"]),
    ("0 1 0 2\n1e-12 nan 1e-12 2.5\n2e-12 1 2e-12 2\n", ["v(a)", "v(b)"]),
    ("0 1 0 2\n0 1.5 0 2.5\n", ["v(a)", "v(b)"]),
    ("0 1 0 x\n1 1 1 1\n", ["v(a)", "v(b)"]),
])
def test_load_waves_refuses_missing_or_garbled_files(tmp_path, text, names):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.load_waves(path, names)


def test_header_temperature_is_replaced():
    text = "* tt\n.lib models mos_tt\n.temp 25\n.param vdd=1.2\n"
    assert ".temp 125\n" in header_at(text, 125.0)
    assert ".temp 25" not in header_at(text, -40.0)


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.2\n", ".temp 25\n.temp 125\n"])
def test_header_without_one_temperature_fails(text):
    with pytest.raises(MeasurementError):
        header_at(text, 125.0)


# band 40 has gains 100..250 (2.5) and band 70 has 150..225 (1.5), and the reverse
FLAT = dict(zip(VTUNES, curve_with_gains([150e6, 200e6, 225e6, 180e6])))
STEEP = dict(zip(VTUNES, curve_with_gains([100e6, 200e6, 250e6, 150e6])))


@pytest.mark.parametrize("curves,band", [({40: STEEP, 70: FLAT}, 40), ({40: FLAT, 70: STEEP}, 70)])
def test_largest_gain_spread_picks_the_worse_band_in_either_order(curves, band):
    spread, found, gains = measure.largest_gain_spread(curves, VTUNES)
    assert spread == pytest.approx(2.5)
    assert found == band
    assert np.allclose(gains, [100e6, 200e6, 250e6, 150e6])


@pytest.mark.parametrize("curves", [{}, {40: STEEP, 70: {v: f for v, f in FLAT.items() if v != 0.75}}])
def test_largest_gain_spread_refuses_a_missing_band_or_point(curves):
    with pytest.raises(MeasurementError):
        measure.largest_gain_spread(curves, VTUNES)
