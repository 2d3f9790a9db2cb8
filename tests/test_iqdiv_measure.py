import importlib.util

import numpy as np
import pytest

from iq.measure import MeasurementError
from base import kit

spec = importlib.util.spec_from_file_location("iqdiv_measure", kit.ROOT / "benches" / "iqdiv_measure.py")
iqdiv_measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iqdiv_measure)

PERIOD = 312.5e-12
STEP = 0.25e-12


def clock(delay, high_share=0.5, cycles=12):
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time - delay, PERIOD) / PERIOD
    return time, np.where(phase < high_share, 1.2, 0.0)


def test_duty_known_answer_both_ways():
    time, wide = clock(10e-12, high_share=0.55)
    _, narrow = clock(10e-12, high_share=0.45)
    assert iqdiv_measure.duty(time, wide, 0.6, 0).mean() == pytest.approx(0.55, abs=0.005)
    assert iqdiv_measure.duty(time, narrow, 0.6, 0).mean() == pytest.approx(0.45, abs=0.005)


def test_duty_refuses_a_missing_edge():
    time, wave = clock(10e-12)
    fall = iqdiv_measure.crossings(time, wave, 0.6, False)
    gap = (time > fall[4] - 5e-12) & (time < fall[4] + PERIOD / 2 + 5e-12)
    wave[gap] = 1.2
    with pytest.raises(MeasurementError):
        iqdiv_measure.duty(time, wave, 0.6, 0)


def test_load_refuses_garbled_files(tmp_path):
    path = tmp_path / "iqdiv_quadrature.data"
    path.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(MeasurementError):
        iqdiv_measure.load(path)
    columns = 2 * len(iqdiv_measure.NAMES)
    rows = np.ones((3, columns))
    rows[:, 0] = [0.0, 2e-12, 1e-12]
    np.savetxt(path, rows)
    with pytest.raises(MeasurementError):
        iqdiv_measure.load(path)


def test_script_fails_on_a_stopped_divider(tmp_path, capsys):
    time = np.arange(0, 4e-9, 1e-12)
    columns = [np.full_like(time, 1.2) for _ in iqdiv_measure.NAMES]
    table = np.column_stack([column for values in columns for column in (time, values)])
    np.savetxt(tmp_path / "iqdiv_quadrature.data", table)
    assert iqdiv_measure.main([str(tmp_path)]) == 1
