import numpy as np
import pytest

from model import fit

VALUES = dict(r2=16.85e3, c2=17.6e-12, c1=0.66e-12, r3=5.6e3, c3=0.11e-12)
PUMP = dict(codes=[36], vcp=[0.3, 0.6, 0.9], up=[[370e-6, 376e-6, 378e-6]], down=[[360e-6, 377e-6, 380e-6]])


def test_filter_fit_recovers_known_elements():
    frequency = np.logspace(4, 10, 61)
    admittance, transfer = fit.filter_response(frequency, VALUES)
    values, worst = fit.fit_filter(frequency, admittance, transfer)
    for name, value in VALUES.items():
        assert values[name] == pytest.approx(value, rel=1e-4)
    assert worst < 1e-6


def test_filter_fit_refuses_a_network_it_cannot_match():
    frequency = np.logspace(4, 10, 61)
    admittance, transfer = fit.filter_response(frequency, VALUES)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, admittance * (1 + 0.3 * np.sin(np.log(frequency))), transfer)


def test_dc_current_of_another_code_and_vcp():
    # up 373 and down 368.5 uA at 0.45 V for code 36
    assert fit.dc_current(PUMP, 52, 0.45) == pytest.approx(52 / 36 * 370.75e-6, rel=1e-9)
    assert fit.dc_current(PUMP, 36, 0.9) == pytest.approx(379e-6, rel=1e-9)


def test_trim_rule_as_the_logic_applies_it(monkeypatch):
    # 60 MHz over the two forced points at 200 MHz is 57.6 counts, so ICP = round(2000 / 58)
    monkeypatch.setattr(fit, "TRIM_K", 2000)
    assert fit.trim_code(6.37e9, 6.43e9, 200e6) == 34
    with pytest.raises(fit.FitError):
        fit.trim_code(6.43e9, 6.37e9, 200e6)


def test_missing_and_garbled_waveform_files_raise(tmp_path):
    with pytest.raises(fit.FitError):
        fit.columns(tmp_path / "absent.txt", 2)
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1 1 1 nan\n")
    with pytest.raises(fit.FitError):
        fit.columns(path, 2)
    with pytest.raises(fit.FitError):
        fit.columns(path, 3)
