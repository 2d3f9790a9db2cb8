"""Tank fit for choosing bands and predicting points.

1/f^2 is linear in the tank capacitance, so the fit takes
1/f^2 = A(VTUNE) + b * code, with A from the varactor and fixed capacitance
and b from the bank's unit. A band that was measured is corrected to pass
through its own points.
"""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from base.measure import MeasurementError

CODES = range(128)


class Tank:
    def __init__(self, points, shape=None):
        """points is a list of (code, vtune, frequency).

        With shape (another Tank), A and b are taken from it and the points
        only set the band corrections, as for the same bank at another
        temperature.
        """
        points = [(int(c), round(float(v), 6), float(f)) for c, v, f in points]
        if not points:
            raise MeasurementError("the tank fit has no points")
        for code, vtune, frequency in points:
            if code not in CODES or not (math.isfinite(frequency) and frequency > 0):
                raise MeasurementError(f"point band {code} at {vtune} V reads {frequency}")
        if shape is None:
            self.knots, self.levels, self.unit = self._fit(points)
        else:
            self.knots, self.levels, self.unit = shape.knots, shape.levels, shape.unit
        self._curve = self._interpolator()
        self.corrections = {}
        for code, vtune, frequency in points:
            residual = frequency ** -2 - float(self._level(vtune)) - self.unit * code
            self.corrections.setdefault(code, {})[vtune] = residual

    @staticmethod
    def _fit(points):
        knots = sorted({v for _, v, _ in points})
        codes_at = {v: {c for c, w, _ in points if w == v} for v in knots}
        if max(len(codes) for codes in codes_at.values()) < 2:
            raise MeasurementError("the tank fit needs two bands at one VTUNE")
        matrix = np.zeros((len(points), len(knots) + 1))
        target = np.zeros(len(points))
        for row, (code, vtune, frequency) in enumerate(points):
            matrix[row, knots.index(vtune)] = 1.0
            matrix[row, -1] = code
            target[row] = frequency ** -2
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        unit = float(solution[-1])
        if unit <= 0:
            raise MeasurementError("the bank does not lower the frequency with the code")
        return np.array(knots), solution[:-1], unit

    def _interpolator(self):
        if len(self.knots) == 1:
            return None
        if np.any(np.diff(self.levels) >= 0):
            raise MeasurementError("the fitted tank does not rise in frequency with VTUNE")
        return PchipInterpolator(self.knots, self.levels, extrapolate=False)

    def _level(self, vtune):
        vtune = np.asarray(vtune, dtype=float)
        if self._curve is None:
            if np.any(vtune != self.knots[0]):
                raise MeasurementError("the tank fit has one VTUNE only")
            return np.full(vtune.shape, self.levels[0])
        knots, levels = self.knots, self.levels
        inside = self._curve(np.clip(vtune, knots[0], knots[-1]))
        # straight past the ends along the end segments, because pchip may
        # give a flat end slope that would hide the crossing
        below = levels[0] + (levels[1] - levels[0]) / (knots[1] - knots[0]) * (vtune - knots[0])
        above = levels[-1] + (levels[-1] - levels[-2]) / (knots[-1] - knots[-2]) * (vtune - knots[-1])
        return np.where(vtune < knots[0], below, np.where(vtune > knots[-1], above, inside))

    def _correction(self, code, vtune):
        if not self.corrections:
            return np.zeros(np.shape(vtune))
        nearest = min(self.corrections, key=lambda c: (abs(c - code), c))
        measured = self.corrections[nearest]
        voltages = sorted(measured)
        return np.interp(vtune, voltages, [measured[v] for v in voltages])

    def inverse_square(self, code, vtune):
        return self._level(vtune) + self.unit * code + self._correction(code, vtune)

    def frequency(self, code, vtune):
        value = float(self.inverse_square(code, vtune))
        if value <= 0:
            raise MeasurementError(f"the fit has no frequency at band {code} and {vtune} V")
        return value ** -0.5

    def tuning_voltage(self, code, target, low=0.0, high=1.5):
        """Lowest VTUNE from low to high at which the band reaches target, or None."""
        grid = np.linspace(low, high, 1501)
        values = self.inverse_square(code, grid) - target ** -2
        reached = np.nonzero(values <= 0)[0]
        if reached.size == 0:
            return None
        index = int(reached[0])
        if index == 0:
            return float(grid[0])
        v0, v1 = grid[index - 1], grid[index]
        return float(v0 + values[index - 1] * (v1 - v0) / (values[index - 1] - values[index]))

    def choose(self, target, centre):
        """Band whose tuning voltage for target lies nearest centre."""
        found = []
        for code in CODES:
            vtune = self.tuning_voltage(code, target)
            if vtune is not None:
                found.append((abs(vtune - centre), code))
        if not found:
            raise MeasurementError(f"no band reaches {target / 1e9:.3f} GHz in the fit")
        return min(found)[1]

    def step(self, vtune, code=64):
        """Frequency step of one code at vtune, from the fitted unit."""
        return self.frequency(code, vtune) - self.frequency(code + 1, vtune)
