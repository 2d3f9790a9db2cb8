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


def rows(up_scale, down_scale, offset, errors):
    made = []
    for error in errors:
        up_width = 418e-12 + max(error, 0.0)
        down_width = 418e-12 + max(-error, 0.0)
        charge = up_scale * 376e-6 * up_width - down_scale * 377e-6 * down_width + offset
        made.append(dict(reference=81e-12, error=error, up_delay=322e-12, down_delay=318e-12,
                         up_width=up_width, down_width=down_width, up_reset=418e-12, down_reset=418e-12,
                         charge=charge, vcp=0.6))
    return made


def test_pulse_fit_recovers_scales_and_offset():
    found = fit.pulse_fit(rows(0.61, 0.66, 5e-15, [-150e-12, -50e-12, 50e-12, 150e-12]), PUMP, 36)
    assert found["up_scale"] == pytest.approx(0.61, rel=1e-6)
    assert found["down_scale"] == pytest.approx(0.66, rel=1e-6)
    assert found["offset"] == pytest.approx(5e-15, rel=1e-6)
    assert found["up_delay"] == pytest.approx(322e-12)


def test_pulse_fit_tells_up_from_down():
    found = fit.pulse_fit(rows(0.66, 0.61, 0.0, [-150e-12, -50e-12, 50e-12, 150e-12]), PUMP, 36)
    assert found["up_scale"] > found["down_scale"]


def test_pulse_fit_needs_both_signs_of_error():
    with pytest.raises(fit.FitError):
        fit.pulse_fit(rows(0.61, 0.66, 0.0, [60e-12, 120e-12, 180e-12, 240e-12]), PUMP, 36)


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
