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


def settled_mean(errors, count=20):
    """Mean of the last count errors, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise MeasurementError(f"need {count} edge errors, have {errors.size}")
    return float(errors[-count:].mean())


def static_offset(errors, count=20):
    """Magnitude of the mean of the last count errors."""
    return abs(settled_mean(errors, count))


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


def cycle_means(time, value, cycle_edges, start, stop):
    """Mean of value over each whole cycle between start and stop.

    Averaging over whole cycles of the oscillator removes its ripple, which
    on VTUNE is tens of mV at twice the oscillator frequency.
    """
    time, value = _clean(time, value, "cycle means")
    cycle_edges = np.asarray(cycle_edges, dtype=float)
    inside = cycle_edges[(cycle_edges >= start) & (cycle_edges <= stop)]
    if inside.size < 3:
        raise MeasurementError("fewer than two whole cycles in the window")
    if inside[0] < time[0] or inside[-1] > time[-1]:
        raise MeasurementError("cycle window lies outside the waveform")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    at_edges = np.interp(inside, time, integral)
    return np.diff(at_edges) / np.diff(inside)


def filter_charges(time, voltages, capacitances, cycle_edges, reference_edges, before, after):
    """Charge that each pump event leaves in the loop filter.

    The filter's capacitors hold all the charge that the pump delivers, so the
    sum of C*V over its nodes, averaged over whole oscillator cycles in the
    quiet part [edge - before, edge - after] ahead of each reference edge,
    steps by one event's charge from one edge to the next. voltages and
    capacitances are matched lists, one per filter node.
    """
    if len(voltages) != len(capacitances) or not voltages:
        raise MeasurementError("filter charges need one capacitance a node")
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.size < 2:
        raise MeasurementError("filter charges need two reference edges")
    totals = []
    for edge in reference_edges:
        totals.append(sum(capacitance * float(np.mean(cycle_means(time, voltage, cycle_edges,
                                                                  edge - before, edge - after)))
                          for voltage, capacitance in zip(voltages, capacitances)))
    return np.diff(totals)


def charge_line(errors, charges, spread=3.0):
    """Slope of event charge against edge error, and the error where it crosses zero.

    Returns (slope, zero). A slope within spread standard errors of zero, or
    fewer than four events, has no sign that can be trusted.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 4:
        raise MeasurementError("the charge line needs four or more events, one charge an error")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("the charge line needs finite inputs")
    if np.ptp(errors) == 0:
        raise MeasurementError("the edge errors do not vary, so the charge line has no slope")
    (slope, intercept), covariance = np.polyfit(errors, charges, 1, cov="unscaled")
    residual = charges - (slope * errors + intercept)
    variance = float(np.sum(residual ** 2)) / (errors.size - 2)
    error = math.sqrt(max(covariance[0, 0] * variance, 0.0))
    if abs(slope) <= spread * error:
        raise MeasurementError(f"the charge line's slope {slope:.3e} C/s is within {spread:g} "
                               f"standard errors ({error:.3e}) of zero")
    return float(slope), float(-intercept / slope)


def trap_corrected(measured, steps):
    """Circuit frequency behind a tank frequency simulated with trapezoidal steps.

    A sine integrated by the trapezoidal rule with step h advances by
    2*atan(w*h/2) a step instead of w*h, so the simulated tank is slow by
    about (w*h)^2/12 (0.34% at 6.4 GHz and 5 ps). Unequal steps count by the
    mean of their cubes over the mean step.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise MeasurementError("time steps are missing or not positive")
    if not (math.isfinite(measured) and measured > 0):
        raise MeasurementError(f"frequency {measured} is not a positive number")
    step = math.sqrt(np.sum(steps ** 3) / np.sum(steps))
    half_turn = math.pi * measured * step
    if half_turn >= 0.5:
        raise MeasurementError(f"{step * 1e12:.2f} ps steps are too coarse for {measured / 1e9:.3f} GHz")
    return math.tan(half_turn) / (math.pi * step)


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


def load(path, names):
    if not path.exists():
        raise MeasurementError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    # ngspice writes a source's breakpoint more than once; the last copy is kept
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.append(steps > 0, True)]
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def fit_point(time, wave, stop, window):
    """VTUNE and frequency, simulated and step-corrected, over the last window."""
    start = stop - window
    crossings = edges(time, wave["v(tp)"] - wave["v(tn)"], 0.0, name="oscillator")
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    simulated = frequency(crossings, start, stop)
    vtune = float(np.mean(cycle_means(time, wave["v(vtune)"], inside, start, stop)))
    steps = np.diff(time[(time >= inside[0]) & (time <= inside[-1])])
    return dict(vtune=vtune, simulated=simulated, circuit=trap_corrected(simulated, steps))
