"""Measurements of the oscillator bench.

Every function raises MeasurementError on a missing or garbled input rather
than return a figure it could not measure.
"""

import math

import numpy as np

from base.measure import MeasurementError, edges, trap_corrected  # noqa: F401

LOW = 0.3
HIGH = 0.9


def load_waves(path, names):
    """Columns of an ngspice wrdata file as (time, {name: values})."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _window(time, value, start, stop, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError(f"{name}: time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"{name}: a value is not finite")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{name}: no samples between {start:.3e} and {stop:.3e} s")
    return time[inside], value[inside]


def frequency(time, value, start, stop, settle=5e-4, name="oscillator"):
    """Mean frequency from the rising zero crossings between start and stop.

    The crossings of each half of the window give a frequency of their own,
    and the two must agree within settle (relative), so that a waveform still
    starting up or dying away is refused rather than measured.
    """
    _window(time, value, start, stop, name)
    crossings = edges(time, value, 0.0, name=name)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 9:
        raise MeasurementError(f"{name}: {crossings.size} rising crossings in the window, "
                               "the oscillator has not started")
    mean = (crossings.size - 1) / (crossings[-1] - crossings[0])
    half = crossings.size // 2
    first = half / (crossings[half] - crossings[0])
    second = (crossings.size - 1 - half) / (crossings[-1] - crossings[half])
    if abs(second - first) > settle * mean:
        raise MeasurementError(f"{name}: {first / 1e9:.4f} GHz then {second / 1e9:.4f} GHz, "
                               "not settled")
    return float(mean)


def window_steps(time, start, stop):
    time = np.asarray(time, dtype=float)
    inside = time[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasurementError("no time steps in the window")
    return np.diff(inside)


def amplitude(time, value, start, stop, settle=0.03, name="amplitude"):
    """Peak of the waveform, with both halves of the window within settle of each other."""
    window_time, window_value = _window(time, value, start, stop, name)
    middle = (start + stop) / 2
    first = np.max(window_value[window_time <= middle])
    second = np.max(window_value[window_time >= middle])
    if abs(second - first) > settle * max(abs(first), abs(second)):
        raise MeasurementError(f"{name}: peak {first:.4f} then {second:.4f}, not settled")
    return float(max(first, second))


def least(time, value, start, stop, name="signal"):
    return float(np.min(_window(time, value, start, stop, name)[1]))


def peak(time, value, start, stop, name="signal"):
    return float(np.max(_window(time, value, start, stop, name)[1]))


def _get(curve, vtune, what):
    value = curve.get(vtune)
    if value is None or not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} has no frequency at {vtune} V")
    return value


def overlap_pct(band, next_band, low=LOW, high=HIGH):
    """Overlap of a band with the next code, as a share of their step, in %.

    Each band is {vtune: frequency}. The next code adds capacitance, so it must
    lie below the band. The overlap is the next band's top (at high) less the
    band's bottom (at low). The step is the band less the next band at the
    ends where both were measured, averaged.
    """
    bottom = _get(band, low, "the band")
    top = _get(next_band, high, "the next band")
    steps = [band[v] - next_band[v] for v in (low, high) if v in band and v in next_band]
    if not steps:
        raise MeasurementError("the two bands share no VTUNE end for the step")
    for curve, what in ((band, "the band"), (next_band, "the next band")):
        if low in curve and high in curve and _get(curve, high, what) <= _get(curve, low, what):
            raise MeasurementError(f"{what} does not rise with VTUNE")
    step = float(np.mean(steps))
    if step <= 0:
        raise MeasurementError(f"the next band lies {-step / 1e6:.2f} MHz above the band")
    return 100.0 * (top - bottom) / step


def least_overlap(curves, pairs, low=LOW, high=HIGH):
    """Least overlap over the listed (code, code + 1) pairs, and the pair."""
    if not pairs:
        raise MeasurementError("no band pairs to compare")
    found = []
    for code, next_code in pairs:
        if next_code != code + 1:
            raise MeasurementError(f"bands {code} and {next_code} are not adjacent")
        if code not in curves or next_code not in curves:
            raise MeasurementError(f"band {code if code not in curves else next_code} was not measured")
        found.append((overlap_pct(curves[code], curves[next_code], low, high), (code, next_code)))
    return min(found, key=lambda item: item[0])


def gain_spread(vtunes, frequencies):
    """Largest over smallest segment gain, and the gains in Hz/V."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.shape != frequencies.shape or vtunes.size < 3:
        raise MeasurementError("gain spread needs three or more matching points")
    if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("gain spread input is not finite")
    if np.any(np.diff(vtunes) <= 0):
        raise MeasurementError("VTUNE points must increase")
    gains = np.diff(frequencies) / np.diff(vtunes)
    if np.any(gains <= 0):
        raise MeasurementError("the frequency does not rise over every segment")
    return float(gains.max() / gains.min()), gains


def largest_gain_spread(curves, vtunes):
    """Largest gain spread over the bands of {band: {vtune: frequency}}, its band and its gains."""
    if not curves:
        raise MeasurementError("no bands for the gain spread")
    found = []
    for band, curve in sorted(curves.items()):
        missing = [v for v in vtunes if v not in curve]
        if missing:
            raise MeasurementError(f"band {band} has no point at {missing[0]} V for the gain spread")
        spread, gains = gain_spread(vtunes, [curve[v] for v in vtunes])
        found.append((spread, band, gains))
    return max(found, key=lambda item: item[0])


def drift_margin_mv(vtune, low=LOW, high=HIGH):
    """Distance of a tuning voltage from the nearer end of low to high, in mV.

    Negative when the voltage lies outside.
    """
    if vtune is None or not math.isfinite(vtune):
        raise MeasurementError("no tuning voltage for the drift margin")
    return 1000.0 * min(vtune - low, high - vtune)
