import pytest

from osc.measure import MeasurementError
from osc.plot import bands_in_use


def rows(band, vtunes, temp=25.0):
    return [dict(temp=temp, band=band, vtune=v, frequency=6.3e9 + 2e8 * v) for v in vtunes]


def test_only_bands_with_every_gain_point_are_drawn():
    found = bands_in_use(rows(42, [0.9, 0.3, 0.45, 0.6, 0.75]) + rows(43, [0.3, 0.6, 0.9])
                         + rows(70, [0.3, 0.45, 0.6, 0.75, 0.9], temp=125.0), 25.0)
    assert list(found) == [42]
    assert [v for v, _ in found[42]] == [0.3, 0.45, 0.6, 0.75, 0.9]


def test_no_band_in_use_fails():
    with pytest.raises(MeasurementError):
        bands_in_use(rows(42, [0.3, 0.6, 0.9]), 25.0)
