import numpy as np
import pytest

from loop import run_loop
from loop.measure import MeasurementError

PERIOD = 5e-9
STEP = 2e-12


def clock(time, edges, width=PERIOD / 2, rise=30e-12, high=1.2):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return high * value


def waves(errors, vtune_step, current=-10e-3, ratio=32):
    count = len(errors)
    time = np.arange(0, (count + 1.5) * PERIOD, STEP)
    ref_edges = 2e-9 + PERIOD * np.arange(count)
    feedback_edges = ref_edges + np.asarray(errors)
    vtune = np.where(time > ref_edges[0] + 0.5 * PERIOD, 0.6 + vtune_step, 0.6)
    phase = 2 * np.pi * ratio * (time - 0.7e-9) / PERIOD
    return time, {
        "v(xcore.refck)": clock(time, ref_edges),
        "v(xcore.fdiv)": clock(time, feedback_edges),
        "v(xcore.tp)": 1.2 + 0.3 * np.sin(phase),
        "v(xcore.tn)": 1.2 - 0.3 * np.sin(phase),
        "v(xcore.vtune)": vtune,
        "i(vdd)": np.full_like(time, current),
    }


def test_transistor_figures_known_answer():
    errors = [-20e-12] + [-5e-12] * 12
    time, wave = waves(errors, vtune_step=-0.01)
    figures = run_loop.transistor_figures(time, wave, 1.2)
    assert figures["errors"][0] == pytest.approx(-20e-12, abs=0.5e-12)
    assert figures["ratio"] == pytest.approx(32.0, abs=1e-3)
    assert figures["correction"] == 1
    assert figures["power"] == pytest.approx(12e-3, rel=1e-3)


def test_transistor_figures_catch_a_wrong_move_and_a_wrong_count():
    errors = [-20e-12] + [-5e-12] * 12
    time, wave = waves(errors, vtune_step=+0.01, ratio=16)
    figures = run_loop.transistor_figures(time, wave, 1.2)
    assert figures["correction"] == -1
    assert figures["ratio"] == pytest.approx(16.0, abs=1e-3)


def test_transistor_figures_need_enough_cycles():
    time, wave = waves([-20e-12] * 5, vtune_step=-0.01)
    with pytest.raises(MeasurementError):
        run_loop.transistor_figures(time, wave, 1.2)


def test_settling_figures_known_answer():
    tail = 3e-12 * np.cos(np.arange(20))
    errors = np.concatenate((np.linspace(-200e-12, 0, 10), 4e-12 + tail))
    names = {"v(xcore.refck)": "v(refck)", "v(xcore.fdiv)": "v(fdiv)", "v(xcore.vtune)": "v(vtune)"}
    time, wave = waves(errors, vtune_step=0)
    wave = {names[key]: value for key, value in wave.items() if key in names}
    figures = run_loop.settling_figures(time, wave, 1.2, release=1e-9)
    last = errors[-20:]
    assert figures["deviation"] == pytest.approx(np.max(np.abs(last - last.mean())), abs=0.2e-12)
    assert figures["offset"] == pytest.approx(abs(last.mean()), abs=0.2e-12)


def test_settling_figures_missing_feedback_edge_fails():
    errors = np.zeros(30)
    names = {"v(xcore.refck)": "v(refck)", "v(xcore.fdiv)": "v(fdiv)", "v(xcore.vtune)": "v(vtune)"}
    time, wave = waves(errors, vtune_step=0)
    wave = {names[key]: value for key, value in wave.items() if key in names}
    wave["v(fdiv)"][(time > 40e-9) & (time < 47e-9)] = 0
    with pytest.raises(MeasurementError):
        run_loop.settling_figures(time, wave, 1.2, release=1e-9)


def test_load_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "waves.txt"
    with pytest.raises(MeasurementError):
        run_loop.load(path, ["v(a)"])
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(MeasurementError):
        run_loop.load(path, ["v(a)", "v(b)", "v(c)"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        run_loop.load(path, ["v(a)", "v(b)"])
    path.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, wave = run_loop.load(path, ["v(a)", "v(b)"])
    assert wave["v(b)"][1] == 2.5
