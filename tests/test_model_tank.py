import math

import pytest

from model.oscillator import Oscillator, fit_tank, tank_frequency

TANK = dict(inductance=0.9e-9, fixed=0.61e-12, step=1.57e-15, msb_error=-1.2e-15,
            varactor=dict(vtune=[0.3, 0.45, 0.6, 0.75, 0.9],
                          capacitance=[9e-15, 7e-15, 0.0, -7.5e-15, -11e-15]))


def points(bands, volts):
    return [(band, vtune, float(tank_frequency(TANK, band, vtune))) for band in bands for vtune in volts]


def test_tank_fit_recovers_a_known_tank():
    measured = points((0, 63, 64, 127), (0.6,)) + points((50,), (0.3, 0.45, 0.6, 0.75, 0.9))
    fitted = fit_tank(measured, TANK["inductance"], 0.6)
    assert fitted["fixed"] == pytest.approx(TANK["fixed"], rel=1e-6)
    assert fitted["step"] == pytest.approx(TANK["step"], rel=1e-6)
    assert fitted["msb_error"] == pytest.approx(TANK["msb_error"], rel=1e-5)
    assert fitted["varactor"]["capacitance"] == pytest.approx(TANK["varactor"]["capacitance"], abs=1e-20)
    assert fitted["residual_pct"] < 1e-6


def test_msb_join_of_the_wrong_sign_is_seen():
    flipped = dict(TANK, msb_error=1.2e-15)
    measured = [(band, 0.6, float(tank_frequency(flipped, band, 0.6))) for band in (0, 63, 64, 127)]
    fitted = fit_tank(measured, TANK["inductance"], 0.6)
    assert fitted["msb_error"] == pytest.approx(1.2e-15, rel=1e-5)


def test_band_search_ends_on_the_lowest_band_above_target():
    oscillator = Oscillator(dict(corner=dict(vdd=1.2), oscillator=dict(TANK, bands={})))
    target = 6.4e9
    band = oscillator.band_for(target, 0.6)
    assert oscillator.frequency(band, 0.6) > target
    assert oscillator.frequency(band + 1, 0.6) <= target


def test_measured_curve_is_used_inside_its_span():
    curve = dict(vtune=[0.45, 0.6, 0.75], frequency=[6.35e9, 6.38e9, 6.41e9])
    oscillator = Oscillator(dict(corner=dict(vdd=1.2), oscillator=dict(TANK, bands={"50": curve})))
    assert oscillator.frequency(50, 0.6) == pytest.approx(6.38e9, rel=1e-6)
    assert oscillator.gain(50, 0.6) == pytest.approx(200e6, rel=0.02)
    # a neighbour keeps the measured band's offset from the tank model
    ratio = 6.38e9 / float(tank_frequency(TANK, 50, 0.6))
    assert oscillator.frequency(49, 0.6) == pytest.approx(float(tank_frequency(TANK, 49, 0.6)) * ratio,
                                                          rel=1e-6)


@pytest.mark.parametrize("change", ["few", "no_reference", "negative", "band", "nan", "one_band", "short"])
def test_garbled_points_raise(change):
    measured = points((0, 63, 64, 127), (0.6,)) + points((50,), (0.45, 0.75))
    if change == "few":
        measured = measured[:1]
    elif change == "no_reference":
        measured = points((0, 63, 64, 127), (0.55,))
    elif change == "negative":
        measured[0] = (0, 0.6, -6.4e9)
    elif change == "band":
        measured[0] = (130, 0.6, 6.4e9)
    elif change == "nan":
        measured[1] = (63, math.nan, 6.4e9)
    elif change == "one_band":
        measured = points((50,), (0.3, 0.45, 0.6, 0.75))
    elif change == "short":
        # three unknowns from two bands
        measured = points((0, 64), (0.6,))
    with pytest.raises(ValueError):
        fit_tank(measured, TANK["inductance"], 0.6)
