import math

import pytest

from verif import measure
from verif.measure import (NoLock, band_steps, count_difference, gain_window, half_match, lock_time,
                           paired_total, trim_code)


def trace(rise, stop, step=10e-9, start=0.0):
    samples = []
    time = start
    while time <= stop + 1e-15:
        samples.append((time, int(time >= rise)))
        time += step
    return samples


def test_known_lock_time():
    samples = trace(rise=35.0e-6, stop=40e-6)
    assert lock_time(samples, release=0.1e-6) == pytest.approx(34.9e-6, abs=1e-11)


def test_lock_time_counts_from_release_not_from_zero():
    samples = trace(rise=20e-6, stop=25e-6)
    early = lock_time(samples, release=1e-6)
    late = lock_time(samples, release=10e-6)
    assert early == pytest.approx(19e-6, abs=1e-11)
    assert late == pytest.approx(10e-6, abs=1e-11)


def test_last_rise_counts_after_a_drop():
    samples = [(0.0, 0), (5e-6, 1), (6e-6, 0), (12e-6, 1), (20e-6, 1)]
    assert lock_time(samples, release=1e-6) == pytest.approx(11e-6)


def test_lock_never_rising_raises():
    samples = [(time * 1e-6, 0) for time in range(50)]
    with pytest.raises(NoLock):
        lock_time(samples, release=0.0)


def test_lock_falling_at_the_end_raises():
    samples = [(0.0, 0), (10e-6, 1), (30e-6, 0)]
    with pytest.raises(NoLock):
        lock_time(samples, release=0.0)


def test_short_hold_raises():
    samples = [(0.0, 0), (10e-6, 1), (11e-6, 1)]
    assert lock_time(samples, release=0.0, hold=0.5e-6) == pytest.approx(10e-6)
    with pytest.raises(NoLock):
        lock_time(samples, release=0.0, hold=3e-6)


def test_empty_trace_raises():
    with pytest.raises(ValueError):
        lock_time([], release=0.0)


@pytest.mark.parametrize("samples", [
    [(0.0, 0), (2e-6, 1), (1e-6, 1)],
    [(0.0, 0), (1e-6, 2)],
    [(0.0, 0), (1e-6, True)],
    [(0.0, 0), (math.nan, 1)],
    [(0.0, 0), ("1e-6", 1)],
    [(0.0, 0, 1)],
    [(0.0, 1), (1e-6, 1)],
])
def test_garbled_trace_raises(samples):
    with pytest.raises(ValueError):
        lock_time(samples, release=0.0)


def test_rise_before_release_raises():
    samples = [(0.0, 0), (1e-6, 1), (5e-6, 1)]
    with pytest.raises(ValueError):
        lock_time(samples, release=2e-6)


def test_bad_release_raises():
    with pytest.raises(ValueError):
        lock_time(trace(1e-6, 2e-6), release=None)
    with pytest.raises(ValueError):
        lock_time(trace(1e-6, 2e-6), release=math.inf)


def counts(low, high):
    """Halves of N3 and N5, the odd count in the second half."""
    return [dict(fsel=0, count=1024), dict(fsel=0, count=1024),
            dict(fsel=1, count=low // 2), dict(fsel=1, count=low - low // 2),
            dict(fsel=2, count=high // 2), dict(fsel=2, count=high - high // 2)]


def test_trim_code_known_answers():
    assert trim_code(counts(6123, 6181), constant=2000, match=2) == 34
    assert trim_code(counts(6000, 6057), constant=2000, match=2) == 35
    assert trim_code(counts(6000, 6040), constant=2000, match=2) == 50
    assert trim_code(counts(6000, 6080), constant=4000, match=2) == 50


def test_trim_code_rounds_half_up():
    assert trim_code(counts(6000, 6016), constant=24, match=2) == 2
    assert trim_code(counts(6000, 6016), constant=23, match=2) == 1


def test_trim_code_clamps():
    assert trim_code(counts(6000, 6010), constant=2590, match=2) == 63
    assert trim_code(counts(6000, 6000), constant=2590, match=2) == 63
    assert trim_code(counts(6100, 6000), constant=2590, match=2) == 63
    assert trim_code(counts(0, 16000), constant=2000, match=2) == 1


def test_trim_code_takes_the_last_counts():
    measured = counts(5000, 5100) + counts(6000, 6040)
    assert trim_code(measured, constant=2000, match=2) == 50


def test_paired_total_known_answers():
    assert paired_total([3000, 3001], match=2) == 6001
    assert paired_total([3002, 3000], match=2) == 6002


@pytest.mark.parametrize("halves", [[3004, 3000, 3001], [3000, 3004, 3001]])
def test_paired_total_drops_the_long_half_in_either_order(halves):
    # a missing reference edge adds four counts to one half
    assert paired_total(halves, match=2) == 6001


def test_paired_total_follows_a_moving_count():
    # a count still settling pairs the first two halves that agree
    assert paired_total([2900, 2950, 2990, 2991], match=2) == 5981


def test_paired_total_in_the_trim():
    # the long half at the upper tap would give 2000 / 44 = 45 rather than 50
    measured = counts(6000, 6040)
    measured.insert(5, dict(fsel=2, count=measured[4]["count"] + 4))
    assert trim_code(measured, constant=2000, match=2) == 50


@pytest.mark.parametrize("halves", [[3000], [3000, 3010], [], [3000, 3001, 3001], [3000, "3001"],
                                    [3000, 3000.5], [-1, 0], [True, 1]])
def test_paired_total_garbled_raises(halves):
    with pytest.raises(ValueError):
        paired_total(halves, match=2)


def test_half_match_read_from_the_logic(tmp_path):
    assert half_match() == 2
    source = tmp_path / "calibration.sv"
    source.write_text("module calibration;\nendmodule\n")
    with pytest.raises(ValueError):
        half_match(source)


@pytest.mark.parametrize("measured", [
    [dict(fsel=1, count=6000)],
    [dict(fsel=2, count=6000)],
    [],
    counts(6000, 6040)[:5],
    [dict(fsel=1, count=3000), dict(fsel=1, count="3000"), dict(fsel=2, count=3020),
     dict(fsel=2, count=3020)],
    [dict(fsel=1, count=3000), dict(fsel=1, count=3000.5), dict(fsel=2, count=3020),
     dict(fsel=2, count=3020)],
    [dict(fsel=1, count=-1), dict(fsel=1, count=0), dict(fsel=2, count=3020),
     dict(fsel=2, count=3020)],
])
def test_trim_code_garbled_raises(measured):
    with pytest.raises(ValueError):
        trim_code(measured, constant=2590, match=2)


def linear_bank(band, vtune):
    return 6.8e9 - 8e6 * band + 200e6 * (vtune - 0.6)


def test_band_steps_known_answers():
    assert band_steps(linear_bank, 50, 0.6, 6.4e9) == pytest.approx(0.0)
    assert band_steps(linear_bank, 48, 0.6, 6.4e9) == pytest.approx(2.0)
    assert band_steps(linear_bank, 52, 0.6, 6.4e9) == pytest.approx(-2.0)
    assert band_steps(linear_bank, 127, 0.6, 6.4e9) == pytest.approx(-77.0)


def test_band_steps_bad_input_raises():
    with pytest.raises(ValueError):
        band_steps(linear_bank, 128, 0.6, 6.4e9)
    with pytest.raises(ValueError):
        band_steps(lambda band, vtune: 6.4e9, 10, 0.6, 6.4e9)
    with pytest.raises(ValueError):
        band_steps(lambda band, vtune: math.nan, 10, 0.6, 6.4e9)


def test_pump_code_known_answers_and_clamps():
    assert measure.pump_code(58, 2000) == 34
    assert measure.pump_code(29, 2000) == 63
    assert measure.pump_code(57, 2900) == 51
    assert measure.pump_code(4000, 2000) == 1
    assert measure.pump_code(0, 2000) == 63
    assert measure.pump_code(-3, 2000) == 63


def test_pump_code_refuses_a_count_that_is_not_whole():
    for value in (57.6, "57", None, True):
        with pytest.raises(ValueError):
            measure.pump_code(value, 2000)


def test_trim_constant_read_from_the_logic(tmp_path):
    assert measure.trim_constant() > 0
    source = tmp_path / "top.sv"
    source.write_text("module top #(\n    parameter int K = 3150,\n    parameter int W = 8\n) ();\nendmodule\n")
    assert measure.trim_constant(source) == 3150
    source.write_text("module top #(parameter int W = 8) ();\nendmodule\n")
    with pytest.raises(ValueError):
        measure.trim_constant(source)


def test_count_difference_known_answers():
    # 60 MHz at the oscillator is 7.5 MHz at fcount, 57.6 counts in 768 cycles of 100 MHz
    assert count_difference(6.37e9, 6.43e9, 200e6) == 58
    assert count_difference(6.43e9, 6.37e9, 200e6) == -58
    assert count_difference(6.37e9, 6.43e9, 193.75e6) == 59
    assert count_difference(6.37e9, 6.43e9, 200e6, window=384) == 29
    assert gain_window() == 768


@pytest.mark.parametrize("low,high,reference", [
    (float("nan"), 6.43e9, 200e6), (6.37e9, None, 200e6), (6.37e9, 6.43e9, 0.0), (6.37e9, "6.43e9", 200e6),
])
def test_count_difference_refuses_garbled_input(low, high, reference):
    with pytest.raises(ValueError):
        count_difference(low, high, reference)


def test_gain_window_read_from_the_logic(tmp_path):
    source = tmp_path / "calibration.sv"
    source.write_text("module calibration #(\n    parameter int GAIN_WINDOW = 512,\n")
    assert gain_window(source) == 512
    source.write_text("module calibration;\n")
    with pytest.raises(ValueError):
        gain_window(source)
