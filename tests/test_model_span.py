import json
import shutil

import pytest

from model import span
from model.oscillator import Oscillator
from model.params import ParameterError, load


def corner_sets():
    return {corner: load(span.CASES / f"model_{corner}.json") for corner in span.CORNERS}


def test_bank_shift_moves_every_band_by_its_factor():
    params = load(span.CASES / "model_tt_1v20_25c.json")
    before, after = Oscillator(params), Oscillator(span.shift_bank(params, 0.99))
    # band 41 is measured, 10 and 100 come from the tank model
    for band, vtune in ((41, 0.5), (10, 0.4), (100, 0.8)):
        assert after.frequency(band, vtune) == pytest.approx(0.99 * before.frequency(band, vtune), rel=1e-6)

    # without a measured curve every band is the tank model's own
    params["oscillator"]["bands"] = {}
    before, after = Oscillator(params), Oscillator(span.shift_bank(params, 1.01))
    for band, vtune in ((0, 0.3), (64, 0.6), (127, 0.9)):
        assert after.frequency(band, vtune) == pytest.approx(1.01 * before.frequency(band, vtune), rel=1e-6)


def test_gain_scale_keeps_the_middle_and_multiplies_the_slope():
    params = load(span.CASES / "model_tt_1v20_25c.json")
    before, after = Oscillator(params), Oscillator(span.scale_gain(params, 1.3))
    assert after.frequency(41, 0.6) == pytest.approx(before.frequency(41, 0.6), rel=1e-9)
    assert after.gain(41, 0.6) == pytest.approx(1.3 * before.gain(41, 0.6), rel=1e-3)


def drifted(params, shift, ratio):
    """params with one drift run on band 41, shifted by shift and its gain times ratio."""
    oscillator = Oscillator(params)
    low, high = (oscillator.frequency(41, vtune) for vtune in (0.45, 0.75))
    middle, half = (1 + shift) * (low + high) / 2, ratio * (high - low) / 2
    changed = dict(params)
    changed["drift"] = {"125": dict(band=41, vtune=[0.45, 0.75], frequency=[middle - half, middle + half])}
    return changed


def test_drift_spread_takes_the_largest_change_either_way():
    typical = load(span.CASES / "model_tt_1v20_25c.json")
    for first, second in (((0.004, 0.8), (-0.002, 1.1)), ((-0.006, 1.1), (0.002, 0.8))):
        sets = {"a": drifted(typical, *first), "b": drifted(typical, *second)}
        shift, ratio = span.drift_spread(sets)
        assert shift == pytest.approx(max(abs(first[0]), abs(second[0])), rel=1e-6)
        assert ratio == pytest.approx(1.25, rel=1e-6)


def test_written_sets_lie_outside_the_corners_by_the_drift_margins():
    sets = corner_sets()
    figures = [span.gain_and_bank(params) for params in sets.values()]
    gains = [gain for gain, _ in figures]
    banks = [bank for _, bank in figures]
    band_margin, gain_margin = span.drift_spread(sets)
    assert 0.003 < band_margin < 0.01 and 1.1 < gain_margin < 1.5

    low_gain, low_bank = span.gain_and_bank(load(span.CASES / "model_span_low_bank.json"))
    high_gain, high_bank = span.gain_and_bank(load(span.CASES / "model_span_high_bank.json"))
    assert low_bank == pytest.approx(min(banks) * (1 - band_margin), rel=1e-6)
    assert high_bank == pytest.approx(max(banks) * (1 + band_margin), rel=1e-6)
    assert low_gain == pytest.approx(max(gains) * gain_margin, rel=1e-3)
    assert high_gain == pytest.approx(min(gains) / gain_margin, rel=1e-3)


def test_extremes_are_picked_whatever_the_order_of_the_corners():
    typical = load(span.CASES / "model_tt_1v20_25c.json")
    # the highest gain sits on the middle bank, the lowest on the highest bank
    made = {
        "low": span.shift_bank(typical, 0.99),
        "middle": span.scale_gain(typical, 1.2),
        "high": span.scale_gain(span.shift_bank(typical, 1.01), 0.9),
    }
    for name, params in made.items():
        params["corner"]["name"] = name
    figures = {name: span.gain_and_bank(params) for name, params in made.items()}
    band_margin, gain_margin = span.drift_spread(made)
    for order in (("low", "middle", "high"), ("high", "middle", "low")):
        spans = span.span_sets({name: made[name] for name in order})
        low_gain, low_bank = span.gain_and_bank(spans["low_bank"])
        high_gain, high_bank = span.gain_and_bank(spans["high_bank"])
        assert spans["low_bank"]["corner"]["name"] == "low"
        assert spans["high_bank"]["corner"]["name"] == "high"
        assert low_bank == pytest.approx(figures["low"][1] * (1 - band_margin), rel=1e-6)
        assert high_bank == pytest.approx(figures["high"][1] * (1 + band_margin), rel=1e-6)
        assert low_gain == pytest.approx(figures["middle"][0] * gain_margin, rel=1e-3)
        assert high_gain == pytest.approx(figures["high"][0] / gain_margin, rel=1e-3)


def test_a_missing_corner_set_fails(tmp_path):
    for corner in span.CORNERS[:2]:
        shutil.copy(span.CASES / f"model_{corner}.json", tmp_path)
    with pytest.raises(OSError):
        span.main(tmp_path)
    assert not list(tmp_path.glob("model_span_*.json"))


def test_a_garbled_or_driftless_corner_set_fails(tmp_path):
    for corner in span.CORNERS:
        shutil.copy(span.CASES / f"model_{corner}.json", tmp_path)
    path = tmp_path / f"model_{span.CORNERS[1]}.json"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(ParameterError):
        span.main(tmp_path)

    sets = corner_sets()
    sets[span.CORNERS[2]]["drift"] = {}
    with pytest.raises(ValueError, match="no drift runs"):
        span.span_sets(sets)


def test_a_set_past_the_bank_fails_the_reach_check():
    params = load(span.CASES / "model_ss_1v14_125c.json")
    span.check_reach("ss", params)
    with pytest.raises(ValueError, match="outside the bank"):
        span.check_reach("ss lowered", span.shift_bank(params, 0.99))


def test_written_sets_name_their_generator():
    for name in ("low_bank", "high_bank"):
        text = json.loads((span.CASES / f"model_span_{name}.json").read_text())
        assert text["generator"] == "python3 -m model.span"
        assert "drift runs" in text["span"]
