"""Measurements of the loop's waveforms.

Every function raises MeasurementError on a missing or garbled input rather
than return a figure it could not measure.
"""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _clean(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasurementError(f"{name}: time and value differ in shape")
    if time.size < 2:
        raise MeasurementError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError(f"{name}: waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time does not increase")
    return time, value


def edges(time, value, threshold, rising=True, name="signal"):
    """Times where the waveform crosses threshold, linearly interpolated."""
    time, value = _clean(time, value, name)
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def pair_errors(reference_edges, feedback_edges, period):
    """Feedback edge time minus the nearest reference edge, one per reference edge.

    A reference edge with no feedback edge within half a period is an error,
    because a missing edge would otherwise pass as a small phase error.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to pair")
    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        error = nearest - edge
        if abs(error) >= period / 2:
            raise MeasurementError(f"reference edge at {edge * 1e9:.3f} ns has no feedback edge within half a period")
        errors.append(error)
    return np.array(errors)


def settled_deviation(errors, count=20):
    """Largest deviation of the last count errors from their mean."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasurementError(f"need {count} edge errors, have {errors.size}")
    last = errors[-count:]
    return float(np.max(np.abs(last - last.mean())))


def static_offset(errors, count=20):
    """Magnitude of the mean of the last count errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasurementError(f"need {count} edge errors, have {errors.size}")
    return float(abs(errors[-count:].mean()))


def frequency(edge_times, start, stop):
    """Mean frequency from the edges between start and stop."""
    edge_times = np.asarray(edge_times, dtype=float)
    inside = edge_times[(edge_times >= start) & (edge_times <= stop)]
    if inside.size < 3:
        raise MeasurementError("fewer than three edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def ratio(oscillator_edges, reference_edges, cycles):
    """Oscillator to reference frequency ratio over the last reference cycles."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles + 1:
        raise MeasurementError(f"need {cycles + 1} reference edges, have {reference_edges.size}")
    start = reference_edges[-cycles - 1]
    stop = reference_edges[-1]
    oscillator_edges = np.asarray(oscillator_edges, dtype=float)
    inside = oscillator_edges[(oscillator_edges >= start) & (oscillator_edges <= stop)]
    if inside.size < 2 * cycles:
        raise MeasurementError("too few oscillator edges in the window")
    # whole cycles between the first and last oscillator edges, plus the
    # fractions at both ends, over the reference window
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    cycles_counted = inside.size - 1 + (inside[0] - start) / period + (stop - inside[-1]) / period
    return cycles_counted / cycles


def correction_sign(initial_error, control_before, control_after, gain_sign=1):
    """1 when the control voltage moved to cancel the initial phase error.

    initial_error is the feedback edge time minus the reference edge time.
    A late feedback edge needs a faster oscillator, so with a positive gain
    the control voltage must rise.
    """
    for value in (initial_error, control_before, control_after):
        if value is None or not math.isfinite(value):
            raise MeasurementError("correction sign needs finite inputs")
    if initial_error == 0:
        raise MeasurementError("no phase error was applied")
    moved = control_after - control_before
    if moved == 0:
        raise MeasurementError("the control voltage did not move")
    wanted = math.copysign(1, initial_error) * math.copysign(1, gain_sign)
    return 1 if math.copysign(1, moved) == wanted else -1


def mean_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply between start and stop.

    current is the supply source's branch current in ngspice's sense
    (negative when the source delivers power).
    """
    time, current = _clean(time, current, "supply current")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    sampled = np.interp(grid, time, current)
    return float(-voltage * np.trapezoid(sampled, grid) / (stop - start))
