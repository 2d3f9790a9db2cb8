"""Oscillator frequency against band and VTUNE.

A tank model (coil inductance, fixed capacitance, bank step, MSB-join error
and varactor capacitance against VTUNE) gives every band. Where a band's own
curve was measured, that curve is used, and the tank model only carries it
past the ends of the measured span. Other bands take the nearest measured
curve scaled by the ratio of their tank frequencies.
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

GRID_STEP = 1e-3


def bank_capacitance(oscillator, band):
    return oscillator["step"] * band + oscillator["msb_error"] * ((band >> 6) & 1)


def _extended(volts, values):
    """Monotone cubic through the points, carried on linearly past both ends."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    curve = PchipInterpolator(volts, values)
    slope = curve.derivative()
    low, high = volts[0], volts[-1]

    def evaluate(v):
        v = np.asarray(v, dtype=float)
        inside = curve(np.clip(v, low, high))
        below = values[0] + slope(low) * (v - low)
        above = values[-1] + slope(high) * (v - high)
        return np.where(v < low, below, np.where(v > high, above, inside))

    return evaluate


def tank_frequency(oscillator, band, vtune):
    varactor = _extended(oscillator["varactor"]["vtune"], oscillator["varactor"]["capacitance"])
    capacitance = oscillator["fixed"] + bank_capacitance(oscillator, band) + varactor(vtune)
    return 1 / (2 * math.pi * np.sqrt(oscillator["inductance"] * capacitance))


class Oscillator:
    """Frequency and local gain of the chosen band, from a parameter set."""

    def __init__(self, params):
        self.oscillator = params["oscillator"]
        self.vdd = float(params["corner"]["vdd"])
        self.grid = np.arange(-0.2, self.vdd + 0.2 + GRID_STEP / 2, GRID_STEP)
        self.tables = {}

    def measured_bands(self):
        return sorted(int(band) for band in self.oscillator.get("bands", {}))

    def _table(self, band):
        if band not in self.tables:
            if not 0 <= band <= 127:
                raise ValueError(f"band {band} is outside 0..127")
            curve = self.oscillator.get("bands", {}).get(str(band))
            if "inductance" not in self.oscillator:
                if not curve:
                    raise ValueError(f"band {band} has no curve and the set has no tank model")
                # joined piecewise linearly and carried on linearly, as the behavioural oscillator does
                volts = np.asarray(curve["vtune"], dtype=float)
                values = np.asarray(curve["frequency"], dtype=float)
                low = (values[1] - values[0]) / (volts[1] - volts[0])
                high = (values[-1] - values[-2]) / (volts[-1] - volts[-2])
                table = np.interp(self.grid, volts, values)
                table = np.where(self.grid < volts[0], values[0] + low * (self.grid - volts[0]), table)
                table = np.where(self.grid > volts[-1], values[-1] + high * (self.grid - volts[-1]), table)
                self.tables[band] = table
                return table
            tank = tank_frequency(self.oscillator, band, self.grid)
            if curve:
                volts = np.asarray(curve["vtune"], dtype=float)
                measured = _extended(volts, curve["frequency"])
                inside = (self.grid >= volts[0]) & (self.grid <= volts[-1])
                low_scale = measured(volts[0]) / tank_frequency(self.oscillator, band, volts[0])
                high_scale = measured(volts[-1]) / tank_frequency(self.oscillator, band, volts[-1])
                table = np.where(self.grid < volts[0], tank * low_scale, tank * high_scale)
                table = np.where(inside, measured(self.grid), table)
            elif self.measured_bands():
                # carry the nearest measured curve over by the tank model's ratio
                nearest = min(self.measured_bands(), key=lambda other: (abs(other - band), other))
                table = tank * self._table(nearest) / tank_frequency(self.oscillator, nearest, self.grid)
            else:
                table = tank
            self.tables[band] = table
        return self.tables[band]

    def frequency(self, band, vtune):
        return float(np.interp(vtune, self.grid, self._table(band)))

    def gain(self, band, vtune, step=2e-3):
        """Local gain dF/dVTUNE in Hz/V."""
        table = self._table(band)
        high = np.interp(vtune + step, self.grid, table)
        low = np.interp(vtune - step, self.grid, table)
        return float((high - low) / (2 * step))

    def voltage_for(self, band, frequency_hz):
        """VTUNE at which the band reaches frequency_hz, or None outside the grid."""
        table = self._table(band)
        if not table[0] <= frequency_hz <= table[-1]:
            return None
        return float(np.interp(frequency_hz, table, self.grid))

    def band_for(self, frequency_hz, vtune, margin=0.0):
        """Band that the logic's binary search ends on with VTUNE forced to vtune.

        The search keeps a bank bit set while the count exceeds its target,
        so it ends on the highest band, the lowest in frequency, that is
        still above frequency_hz by margin (band 0 when none is). The margin
        stands for the count's quantisation.
        """
        above = [band for band in range(128) if self.frequency(band, vtune) > frequency_hz + margin]
        return max(above) if above else 0


def fit_tank(points, inductance, vtune_reference):
    """Tank model from measured (band, vtune, frequency) points.

    The bank step, its MSB-join error, the fixed capacitance and the varactor
    capacitance at each measured VTUNE (zero at vtune_reference) are solved
    by linear least squares on 1 / (4 pi^2 L f^2).
    """
    points = [(int(band), float(vtune), float(frequency)) for band, vtune, frequency in points]
    if len(points) < 2:
        raise ValueError(f"a tank fit needs two or more points, got {len(points)}")
    for band, vtune, frequency in points:
        if not 0 <= band <= 127 or not math.isfinite(vtune) or not frequency > 0:
            raise ValueError(f"bad oscillator point {(band, vtune, frequency)}")
    volts = sorted({round(vtune, 4) for _, vtune, _ in points})
    reference = round(vtune_reference, 4)
    if reference not in volts:
        raise ValueError(f"no point at the reference VTUNE {vtune_reference} V")
    free = [v for v in volts if v != reference]
    has_msb = len({(band >> 6) & 1 for band, _, _ in points}) == 2
    columns = 2 + has_msb + len(free)
    matrix = np.zeros((len(points), columns))
    target = np.zeros(len(points))
    for row, (band, vtune, frequency) in enumerate(points):
        matrix[row, 0] = 1.0
        matrix[row, 1] = band
        if has_msb:
            matrix[row, 2] = (band >> 6) & 1
        if round(vtune, 4) != reference:
            matrix[row, 2 + has_msb + free.index(round(vtune, 4))] = 1.0
        target[row] = 1 / (4 * math.pi ** 2 * inductance * frequency ** 2)
    if np.linalg.matrix_rank(matrix) < columns:
        raise ValueError("the oscillator points do not determine the tank model")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    capacitance = {reference: 0.0}
    for index, vtune in enumerate(free):
        capacitance[vtune] = float(solution[2 + has_msb + index])
    fitted = dict(
        inductance=float(inductance),
        fixed=float(solution[0]),
        step=float(solution[1]),
        msb_error=float(solution[2]) if has_msb else 0.0,
        varactor=dict(vtune=sorted(capacitance), capacitance=[capacitance[v] for v in sorted(capacitance)]),
    )
    if fitted["step"] <= 0 or fitted["fixed"] <= 0:
        raise ValueError(f"the tank fit is not physical (step {fitted['step']:.3g} F, "
                         f"fixed {fitted['fixed']:.3g} F)")
    residual = matrix @ solution - target
    fitted["residual_pct"] = float(100 * np.max(np.abs(residual / target)) / 2)
    return fitted
