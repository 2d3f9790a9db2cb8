import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import filter as loop_filter

VALUES = dict(r2=15e3, c2=16e-12, c1=0.6e-12, r3=5e3, c3=0.1e-12, load=0.15e-12)


def test_low_frequency_is_the_total_capacitance():
    z = loop_filter.transimpedance(1e3, VALUES)
    total = sum(VALUES[name] for name in ("c1", "c2", "c3", "load"))
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e3 * total), rel=1e-3)
    assert np.angle(z) == pytest.approx(-math.pi / 2, abs=0.01)


def test_mid_band_is_the_zero_resistor():
    # well above the zero and well below the poles the network is close to R2
    z = loop_filter.transimpedance(3e6, VALUES)
    assert abs(z) == pytest.approx(15e3 * 0.93, rel=0.05)


def test_state_space_gives_the_same_transimpedance():
    a = loop_filter.state_matrix(VALUES)
    b = loop_filter.input_vector(VALUES)
    for frequency in (1e5, 2e6, 3e7, 2e8):
        s = 2j * math.pi * frequency
        vtune = np.linalg.solve(s * np.eye(3) - a, b)[2]
        assert vtune == pytest.approx(loop_filter.transimpedance(frequency, VALUES), rel=1e-9)


def test_charge_is_kept_by_the_exact_step():
    a = loop_filter.state_matrix(VALUES)
    b = loop_filter.input_vector(VALUES)
    state = expm(a * 300e-9) @ (b * 100e-15)
    capacitance = np.array([VALUES["c1"], VALUES["c2"], VALUES["c3"] + VALUES["load"]])
    assert capacitance @ state == pytest.approx(100e-15, rel=1e-9)
    assert state[2] == pytest.approx(100e-15 / loop_filter.total_capacitance(VALUES), rel=1e-3)


@pytest.mark.parametrize("values", [
    {key: value for key, value in VALUES.items() if key != "c2"},
    dict(VALUES, r2=-1.0),
    dict(VALUES, c1=float("nan")),
    dict(VALUES, r3="5k"),
    "r2=15k",
])
def test_garbled_values_raise(values):
    with pytest.raises(ValueError):
        loop_filter.transimpedance(1e6, values)


@pytest.mark.parametrize("frequency", [0.0, -1e6, float("nan")])
def test_bad_frequency_raises(frequency):
    with pytest.raises(ValueError):
        loop_filter.transimpedance(frequency, VALUES)
