import math

import numpy as np

from base.measure import MeasurementError

WHOLE_CYCLE_TOLERANCE = 1e-6
POINTS_PER_CYCLE = 16


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasurementError("VTUNE: time and value differ in shape")
    if time.size < 2:
        raise MeasurementError("VTUNE: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("VTUNE: waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("VTUNE: time does not increase")
    return time, value


def _window(time, value, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the waveform "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_value = np.interp(clipped_time, time, value)
    return clipped_time, clipped_value


def whole_cycles(start, stop, frequency_hz):
    """Number of whole cycles of frequency_hz from start to stop, or an error."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise MeasurementError(f"frequency {frequency_hz} is not positive")
    cycles = (stop - start) * frequency_hz
    count = round(cycles)
    if count < 1 or abs(cycles - count) > WHOLE_CYCLE_TOLERANCE:
        raise MeasurementError(f"the window holds {cycles:.6f} cycles at "
                               f"{frequency_hz / 1e6:.3f} MHz, not a whole number")
    return count


def component(time, value, frequency_hz, start, stop):
    """Complex amplitude of the component at frequency_hz over whole cycles.

    The waveform is taken as piecewise linear between its points, as ngspice
    writes it, and integrated exactly, so an uneven time step adds no error.
    """
    time, value = _waveform(time, value)
    whole_cycles(start, stop, frequency_hz)
    time, value = _window(time, value, start, stop)
    if np.ptp(value) == 0:
        raise MeasurementError("VTUNE is flat over the window")
    if np.max(np.diff(time)) > 1 / (POINTS_PER_CYCLE * frequency_hz):
        raise MeasurementError(f"time step {np.max(np.diff(time)) * 1e12:.1f} ps is too coarse "
                               f"for {frequency_hz / 1e6:.3f} MHz")

    # integral of v(t) exp(-j w t) over each straight segment
    omega = 2 * math.pi * frequency_hz
    a = -1j * omega
    slope = np.diff(value) / np.diff(time)
    shift = np.exp(a * (time - start))
    pieces = ((value[1:] * shift[1:] - value[:-1] * shift[:-1]) / a
              - slope * (shift[1:] - shift[:-1]) / a ** 2)
    return 2 * pieces.sum() / (stop - start)


def mean(time, value, start, stop):
    time, value = _waveform(time, value)
    time, value = _window(time, value, start, stop)
    return float(np.trapezoid(value, time) / (stop - start))


def sideband_dbc(kv_hz_per_v, amplitude_v, offset_hz):
    """Sideband over carrier for a VTUNE component of peak amplitude_v at offset_hz.

    Narrowband FM, so the sideband is Kv * A / (2 * f) of the carrier.
    """
    for name, number in (("gain", kv_hz_per_v), ("amplitude", amplitude_v), ("offset", offset_hz)):
        if number is None or not math.isfinite(number):
            raise MeasurementError(f"sideband: {name} {number} is not finite")
    if kv_hz_per_v <= 0:
        raise MeasurementError(f"sideband: oscillator gain {kv_hz_per_v} is not positive")
    if offset_hz <= 0:
        raise MeasurementError(f"sideband: offset {offset_hz} is not positive")
    if amplitude_v <= 0:
        raise MeasurementError("sideband: VTUNE has no ripple at this offset")
    return 20 * math.log10(kv_hz_per_v * amplitude_v / (2 * offset_hz))


def reference_spur(time, vtune, kv_hz_per_v, reference_hz, start, stop):
    """Sidebands at the reference and twice it from VTUNE over whole reference cycles."""
    whole_cycles(start, stop, reference_hz)
    first = abs(component(time, vtune, reference_hz, start, stop))
    second = abs(component(time, vtune, 2 * reference_hz, start, stop))
    return dict(
        spur_dbc=sideband_dbc(kv_hz_per_v, first, reference_hz),
        second_dbc=sideband_dbc(kv_hz_per_v, second, 2 * reference_hz),
        ripple_v=first,
        second_v=second,
        mean_v=mean(time, vtune, start, stop),
    )


class NotSettled(MeasurementError):
    pass


# A VTUNE change of 3 mV over six reference cycles leaks 3 mV / (6 pi) =
# 0.16 mV into the 200 MHz component, under 1% of the 20 mV ripple that
# -40 dBc allows at 200 MHz/V. 3 ps of edge error drift over the window is a
# frequency error of 100 ppm. In the clean schematic run at ss_1v14_125c with
# 200 ns of settling, every window inside both bounds gave a spur within
# 0.25 dB of the last window.
EDGE_DRIFT_LIMIT = 3e-12
VTUNE_DRIFT_LIMIT = 3e-3


def spread(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{name}: need at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: a value is not finite")
    return float(np.ptp(values))


def cycle_means(time, value, edges):
    """Mean of value over each cycle between successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError("VTUNE: need at least two whole cycles")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("VTUNE: the cycle edges do not increase")
    return np.array([mean(time, value, first, second) for first, second in zip(edges[:-1], edges[1:])])


def settling(time, vtune, reference_edges, errors):
    """Spread of the edge errors and of VTUNE's cycle means over the window."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != reference_edges.shape:
        raise MeasurementError(f"{errors.size} edge errors for {reference_edges.size} reference edges")
    means = cycle_means(time, vtune, reference_edges)
    return dict(edge_drift_s=spread(errors, "edge error"),
                vtune_drift_v=spread(means, "VTUNE cycle means"),
                cycle_means_v=means)


def check_settled(figures, edge_limit=EDGE_DRIFT_LIMIT, vtune_limit=VTUNE_DRIFT_LIMIT):
    """Raise NotSettled when the edge error or VTUNE still moves across the window."""
    edge = figures.get("edge_drift_s")
    vtune = figures.get("vtune_drift_v")
    if edge is None or vtune is None or not (math.isfinite(edge) and math.isfinite(vtune)):
        raise MeasurementError(f"settling figures {edge} and {vtune} are missing or not finite")
    moving = []
    if edge > edge_limit:
        moving.append(f"the edge error moves {edge * 1e12:.2f} ps (at most {edge_limit * 1e12:.2f} ps)")
    if vtune > vtune_limit:
        moving.append(f"VTUNE's cycle mean moves {vtune * 1e3:.3f} mV (at most {vtune_limit * 1e3:.3f} mV)")
    if moving:
        raise NotSettled("the loop has not settled in the window: " + " and ".join(moving))
