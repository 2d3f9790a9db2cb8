import math

import numpy as np
import pytest

from osc.measure import MeasurementError
from osc.tank import Tank

INDUCTANCE = 0.45e-9
FIXED = 1.2e-12
UNIT = 3.1e-15
GAIN_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)


def varactor(vtune, shift=0.0):
    # falls with VTUNE, steepest near 0.55 V
    return 20e-15 * (1 - np.tanh((vtune - 0.55 - shift) / 0.15))


def exact(code, vtune, shift=0.0):
    capacitance = FIXED + varactor(vtune, shift) + code * UNIT
    return 1 / (2 * math.pi * np.sqrt(INDUCTANCE * capacitance))


def measured(points, shift=0.0):
    return [(code, vtune, float(exact(code, vtune, shift))) for code, vtune in points]


def bench_points(band):
    ends = [(code, v) for code in (0, 127) for v in (0.3, 0.9)]
    return ends + [(band, v) for v in GAIN_POINTS]


def exact_choice(target, centre):
    grid = np.linspace(0, 1.5, 15001)
    found = []
    for code in range(128):
        reached = np.nonzero(exact(code, grid) >= target)[0]
        if reached.size and reached[0] > 0:
            found.append((abs(grid[reached[0]] - centre), code))
    return min(found)[1]


def test_exact_tank_is_in_range():
    # the made-up tank spans about 5.9 to 6.8 GHz like the oscillator
    assert 5.7e9 < exact(127, 0.3) < 6.0e9
    assert 6.7e9 < exact(0, 0.9) < 7.0e9
    assert 6e6 < exact(64, 0.6) - exact(65, 0.6) < 9e6


def test_fit_recovers_the_unit_and_unmeasured_points():
    tank = Tank(measured(bench_points(60)))
    unit = 4 * math.pi ** 2 * INDUCTANCE * UNIT
    assert tank.unit == pytest.approx(unit, rel=1e-3)
    assert tank.frequency(90, 0.6) == pytest.approx(exact(90, 0.6), rel=2e-4)
    assert tank.frequency(20, 0.45) == pytest.approx(exact(20, 0.45), rel=2e-4)


def test_step_known_answer():
    tank = Tank(measured(bench_points(60)))
    assert tank.step(0.6, 64) == pytest.approx(exact(64, 0.6) - exact(65, 0.6), rel=2e-3)


def test_band_passes_through_its_own_points():
    tank = Tank(measured(bench_points(60)) + [(61, 0.6, exact(61, 0.6) * 1.0005)])
    assert tank.frequency(61, 0.6) == pytest.approx(exact(61, 0.6) * 1.0005, rel=1e-9)


@pytest.mark.parametrize("target", [6.2e9, 6.4e9])
def test_choice_matches_the_exact_tank(target):
    centre = 0.6
    tank = Tank(measured(bench_points(exact_choice(target, centre))))
    assert tank.choose(target, centre) == exact_choice(target, centre)


def test_tuning_voltage_known_answer():
    tank = Tank(measured(bench_points(60)))
    vtune = tank.tuning_voltage(60, exact(60, 0.52))
    assert vtune == pytest.approx(0.52, abs=2e-3)


def test_tuning_voltage_out_of_reach_is_none():
    tank = Tank(measured(bench_points(60)))
    assert tank.tuning_voltage(60, 9e9) is None


def test_shape_carries_to_another_temperature():
    here = Tank(measured(bench_points(60)))
    there = Tank(measured([(60, 0.6), (60, 0.75)], shift=0.05), shape=here)
    target = exact(60, 0.7, shift=0.05)
    assert there.tuning_voltage(60, target, -1.0, 2.5) == pytest.approx(0.7, abs=5e-3)


def test_swapped_bank_order_fails():
    points = [(127 - code, vtune, frequency) for code, vtune, frequency in measured(bench_points(60))]
    with pytest.raises(MeasurementError, match="lower the frequency"):
        Tank(points)


@pytest.mark.parametrize("points", [
    [],
    [(0, 0.3, 6.7e9), (0, 0.9, 6.8e9)],
    [(0, 0.3, 6.7e9), (127, 0.3, float("nan"))],
    [(0, 0.3, 6.7e9), (128, 0.3, 5.9e9)],
    [(0, 0.3, 6.8e9), (127, 0.3, 5.8e9), (0, 0.9, 6.7e9), (127, 0.9, 5.7e9)],
])
def test_garbled_points_fail(points):
    with pytest.raises(MeasurementError):
        Tank(points)
