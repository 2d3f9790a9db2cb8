import numpy as np
import pytest

from loop import run_loop
from base.measure import MeasurementError

PERIOD = 5e-9
STEP = 2e-12


def clock(time, edges, width=PERIOD / 2, rise=30e-12, high=1.2):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return high * value


def transistor_waves(errors, slope=0.26e-3, lock_offset=-21e-12, current=-10e-3, ratio=32,
                     counted_from=4e-9, tail=0.4e-9):
    """Reference edges from counted_from on with FDIV minus REFCK = errors, and a
    filter that gains slope * (error - lock_offset) of charge at each event."""
    ref_edges = counted_from + PERIOD * np.arange(len(errors))
    feedback_edges = ref_edges + np.asarray(errors)
    time = np.arange(0, ref_edges[-1] + tail, STEP)
    phase = 2 * np.pi * ratio * (time - 0.7e-9) / PERIOD
    total = sum(run_loop.FILTER_CAPACITANCES)
    level = np.full_like(time, 0.7)
    for edge, error in zip(ref_edges, errors):
        level += np.where(time > edge + 0.3e-9, slope * (error - lock_offset) / total, 0.0)
    return time, {
        "v(xcore.refck)": clock(time, ref_edges),
        "v(xcore.fdiv)": clock(time, feedback_edges),
        "v(xcore.tp)": 1.2 + 0.3 * np.sin(phase),
        "v(xcore.tn)": 1.2 - 0.3 * np.sin(phase),
        "v(xcore.vtune)": level + 0.025 * np.sin(2 * phase),
        "v(xcore.vcp)": level,
        "v(xcore.xlpf.nz)": level,
        "i(vdd)": np.full_like(time, current),
    }


ERRORS = [-17.3e-12, -20.5e-12, -20.0e-12, -19.0e-12, -17.9e-12, -16.7e-12, -15.6e-12,
          -14.5e-12, -13.5e-12, -12.7e-12, -11.9e-12]


def test_transistor_figures_known_answer():
    time, wave = transistor_waves(ERRORS)
    figures = run_loop.transistor_figures(time, wave, 1.2, cycles=10)
    assert figures["errors"][0] == pytest.approx(-17.3e-12, abs=0.3e-12)
    assert figures["move"] == pytest.approx(5.4e-12, abs=0.3e-12)
    assert figures["slope"] == pytest.approx(0.26e-3, rel=0.03)
    assert figures["lock_offset"] == pytest.approx(-21e-12, abs=0.3e-12)
    assert figures["applied"] == pytest.approx(3.7e-12, abs=0.4e-12)
    assert figures["charges"][1] == pytest.approx(0.26e-3 * 0.5e-12, rel=0.05)
    assert figures["after"] - figures["before"] == pytest.approx(0.26e-3 * 3.7e-12 / sum(run_loop.FILTER_CAPACITANCES), rel=0.05)
    assert figures["ratio"] == pytest.approx(32.0, abs=1e-3)
    assert figures["correction"] == 1
    assert figures["power"] == pytest.approx(12e-3, rel=1e-3)


def test_transistor_figures_catch_a_wrong_move_and_a_wrong_count():
    time, wave = transistor_waves(ERRORS, slope=-0.26e-3, ratio=16)
    figures = run_loop.transistor_figures(time, wave, 1.2, cycles=10)
    assert figures["correction"] == -1
    assert figures["ratio"] == pytest.approx(16.0, abs=1e-3)


def test_transistor_figures_refuse_a_filter_that_does_not_respond():
    time, wave = transistor_waves(ERRORS, slope=0.0)
    with pytest.raises(MeasurementError):
        run_loop.transistor_figures(time, wave, 1.2, cycles=10)


def test_transistor_figures_need_the_counted_cycles_exactly():
    time, wave = transistor_waves(ERRORS[:6])
    with pytest.raises(MeasurementError):
        run_loop.transistor_figures(time, wave, 1.2, cycles=10)
    time, wave = transistor_waves(ERRORS + [-11e-12, -10e-12])
    with pytest.raises(MeasurementError):
        run_loop.transistor_figures(time, wave, 1.2, cycles=10)


def test_transistor_figures_refuse_an_uneven_reference():
    time, wave = transistor_waves(ERRORS)
    shifted = time > 40e-9
    wave["v(xcore.refck)"] = np.where(shifted, np.interp(time - 5e-12, time, wave["v(xcore.refck)"]),
                                      wave["v(xcore.refck)"])
    with pytest.raises(MeasurementError):
        run_loop.transistor_figures(time, wave, 1.2, cycles=10)


def settling_waves(errors):
    time, wave = transistor_waves(errors, slope=0.0, counted_from=2e-9, tail=3e-9)
    names = {"v(xcore.refck)": "v(refck)", "v(xcore.fdiv)": "v(fdiv)", "v(xcore.vtune)": "v(vtune)"}
    return time, {names[key]: value for key, value in wave.items() if key in names}


def test_settling_figures_known_answer():
    tail = 3e-12 * np.cos(np.arange(20))
    errors = np.concatenate((np.zeros(2), np.linspace(-200e-12, 0, 10), -4e-12 + tail))
    time, wave = settling_waves(errors)
    figures = run_loop.settling_figures(time, wave, 1.2, release=11e-9)
    errors = errors[2:]
    last = errors[-20:]
    assert figures["deviation"] == pytest.approx(np.max(np.abs(last - last.mean())), abs=0.2e-12)
    assert figures["offset"] == pytest.approx(abs(last.mean()), abs=0.2e-12)
    assert figures["mean"] == pytest.approx(last.mean(), abs=0.2e-12)


def test_settling_figures_missing_feedback_edge_fails():
    time, wave = settling_waves(np.zeros(32))
    wave["v(fdiv)"][(time > 40e-9) & (time < 47e-9)] = 0
    with pytest.raises(MeasurementError):
        run_loop.settling_figures(time, wave, 1.2, release=11e-9)


def test_start_record_reads_the_echo_and_refuses_garbage():
    log = "probe\nstart: divider_first 3.667e-09 vcp_end 0.6971 first_edge 3.58e-09\nend\n"
    record = run_loop.start_record(log)
    assert record["vcp_end"] == pytest.approx(0.6971)
    with pytest.raises(MeasurementError):
        run_loop.start_record("no such line\n")
    with pytest.raises(MeasurementError):
        run_loop.start_record("start: divider_first x vcp_end 1\n")
    with pytest.raises(MeasurementError):
        run_loop.check_start(record, 0.6938)


def test_check_start_refuses_a_pump_that_moved_the_filter():
    record = dict(divider_first=3.667e-9, vcp_end=0.6971, vtune_end=0.6978, start_level=0.6904,
                  first_edge=3.58e-9, finish=54e-9)
    run_loop.check_start(record, 0.6938)
    with pytest.raises(MeasurementError):
        run_loop.check_start(dict(record, vcp_end=0.6438), 0.6938)
    with pytest.raises(MeasurementError):
        run_loop.check_start(dict(record, vcp_end=0.7438), 0.6938)
    with pytest.raises(MeasurementError):
        run_loop.check_start(dict(record, divider_first=0.1e-9), 0.6938)




def test_lock_voltage_and_trim_code():
    points = [dict(vtune=0.45, simulated=6.36e9, circuit=6.37e9),
              dict(vtune=0.60, simulated=6.39e9, circuit=6.40e9),
              dict(vtune=0.75, simulated=6.42e9, circuit=6.43e9)]
    assert run_loop.lock_voltage(points, "simulated") == pytest.approx(0.65)
    assert run_loop.lock_voltage(points, "circuit") == pytest.approx(0.60)
    # with the gain falling from 270 to 150 MHz/V the lock voltage lies on the parabola, not the chord
    bent = [dict(vtune=v, simulated=6.4e9 + 210e6 * (v - 0.6) - 200e6 * (v - 0.6) ** 2, circuit=0)
            for v in (0.45, 0.60, 0.75)]
    shifted = [dict(p, simulated=p["simulated"] - 20e6) for p in bent]
    expected = 0.6 + (210 - (210 ** 2 - 4 * 200 * 20) ** 0.5) / 400
    assert run_loop.lock_voltage(shifted, "simulated") == pytest.approx(expected, abs=1e-6)
    chord = 0.6 + 0.15 * 20e6 / (bent[2]["simulated"] - bent[1]["simulated"])
    assert abs(expected - chord) > 4e-3
    # 60 MHz over 0.3 V is 57.6 counts, which the logic reads as 58; 2000 / 58 rounds to 34
    assert run_loop.trim_code(points, 2000) == (58, 34)
    assert run_loop.trim_code(points, 2900)[1] == 50
    with pytest.raises(MeasurementError):
        run_loop.lock_voltage(points[::-1], "simulated")
    with pytest.raises(MeasurementError):
        run_loop.lock_voltage([dict(p, simulated=p["simulated"] - 0.1e9) for p in points], "simulated")
