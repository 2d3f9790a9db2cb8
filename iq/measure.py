"""I/Q spacing and duty cycle of the quadrature outputs.

Every function raises MeasurementError on a missing, garbled or stopped
waveform rather than return a figure it could not measure.
"""

import math
from pathlib import Path

import numpy as np

from base.measure import MeasurementError
from osc.measure import load_waves as load  # noqa: F401

# output phases in the order of their rising edges, each 90 degrees after the one before
PHASES = ("ck0_p", "ck90_p", "ck0_n", "ck90_n")
SPACING_TARGET = 90.0
DUTY_TARGET = 50.0
PERIOD_TOLERANCE = 0.01


def node_voltages(path):
    """Node voltages of an ngspice 'print all' listing of an operating point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    voltages = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise MeasurementError(f"{path}: unreadable line '{line.strip()}'")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {words[0]} is not finite")
        if "#" not in words[0]:
            voltages[words[0]] = value
    if not voltages:
        raise MeasurementError(f"{path}: no node voltages")
    return voltages


def crossings(time, value, threshold, rising):
    """Times where the waveform crosses threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value differ in shape or hold fewer than two points")
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def regular_edges(edges, start, stop, period, name):
    """Edges inside the window, which must follow each other at period."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    expected = int(round((stop - start) / period))
    if edges.size < max(2, expected - 1):
        raise MeasurementError(f"{name}: {edges.size} edges where {expected} were expected, "
                               "the divider has stopped or never started")
    gaps = np.diff(edges)
    if np.any(np.abs(gaps / period - 1) > PERIOD_TOLERANCE):
        worst = gaps[np.argmax(np.abs(gaps / period - 1))]
        raise MeasurementError(f"{name}: a cycle of {worst * 1e12:.2f} ps against {period * 1e12:.2f} ps, "
                               "the output does not divide the clock by 2")
    return edges


def spacing_degrees(reference, late, period):
    """Delay of each late edge after the latest reference edge before it, in degrees (0 to 360)."""
    reference = np.asarray(reference, dtype=float)
    result = []
    for edge in np.asarray(late, dtype=float):
        earlier = reference[reference < edge]
        if earlier.size == 0:
            continue
        result.append(360.0 * (edge - earlier[-1]) / period)
    if not result:
        raise MeasurementError("no edge follows a reference edge")
    result = np.array(result)
    if np.any(result > 360.0 * (1 + PERIOD_TOLERANCE)):
        raise MeasurementError("a reference edge is missing before a later edge")
    return result


def duty(rise, fall):
    """High time of each cycle as a share of it, from one output's rising and falling edges."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.size < 2:
        raise MeasurementError("fewer than two rising edges")
    shares = []
    for k in range(rise.size - 1):
        falls = fall[(fall > rise[k]) & (fall < rise[k + 1])]
        if falls.size != 1:
            raise MeasurementError(f"{falls.size} falling edges in one cycle")
        shares.append((falls[0] - rise[k]) / (rise[k + 1] - rise[k]))
    return np.array(shares)


def worst(values, target):
    """(name, value) of the entry furthest from target; the first such on a tie."""
    if not values:
        raise MeasurementError("no values to pick from")
    name = max(values, key=lambda key: abs(values[key] - target))
    return name, values[name]


def clock_period(time, positive, negative, start, stop):
    """Mean period of the differential clock between start and stop."""
    edges = crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} clock edges in the window, the clock has not started")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if np.any(np.abs(np.diff(edges) / period - 1) > PERIOD_TOLERANCE):
        raise MeasurementError("the clock period moves by more than 1% in the window")
    return period


def quadrature(time, waves, vdd, start, stop):
    """Spacings and duty cycles of the four outputs between start and stop.

    waves holds the four outputs by name and the clock halves tp and tn. Each
    output must run at exactly half the clock. The spacing from each phase to
    the next (ck0_p to ck90_p, ck90_p to ck0_n, and so on round to ck0_p) is
    the mean over the window, in degrees of the output period, and so is
    each duty cycle, in percent.
    """
    missing = [name for name in PHASES + ("tp", "tn") if name not in waves]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    if not stop > start:
        raise MeasurementError("the window is empty")
    period = 2 * clock_period(time, waves["tp"], waves["tn"], start, stop)
    threshold = vdd / 2

    rises, falls = {}, {}
    for name in PHASES:
        rises[name] = regular_edges(crossings(time, waves[name], threshold, True), start, stop, period, name)
        falls[name] = regular_edges(crossings(time, waves[name], threshold, False), start, stop, period, name)

    spacing = {}
    for index, name in enumerate(PHASES):
        following = PHASES[(index + 1) % len(PHASES)]
        spacing[f"{name} to {following}"] = float(np.mean(spacing_degrees(rises[name], rises[following], period)))
    duties = {name: float(100 * np.mean(duty(rises[name], falls[name]))) for name in PHASES}
    return dict(period=period, spacing=spacing, duty=duties,
                worst_spacing=worst(spacing, SPACING_TARGET), worst_duty=worst(duties, DUTY_TARGET))
