"""Closed-loop response of the sampled loop at its lock point.

The pump's charge packet of each comparison is an impulse into the filter,
so the loop is solved exactly from one reference period to the next
(impulse invariance) rather than as a continuous-time approximation. The
packet grows with the edge error at the slope of the measured charge table
about zero error, which is the pump current that the loop sees in lock. The
response is that of the feedback edge time to the reference edge time.
"""

import numpy as np
from scipy.linalg import expm

from model import filter as loop_filter
from model.loop import Pump
from model.measure import bandwidth_and_peaking
from model.oscillator import Oscillator

RATIO = 32


def lock_point(params, band, reference_hz, icp):
    """Lock voltage, local gain, pump gain and loop delay of one band and code."""
    oscillator = Oscillator(params)
    vtune = oscillator.voltage_for(band, RATIO * reference_hz)
    if vtune is None:
        raise ValueError(f"band {band} does not reach {RATIO * reference_hz / 1e9:.4f} GHz")
    current = Pump(params).gain(icp, vtune)
    delay = float(params["delays"]["feedback"]) + float(params["pfd"]["down_delay"])
    return dict(vtune=vtune, kv=oscillator.gain(band, vtune), current=current, delay=delay)


def closed_loop(values, current, kv, reference_hz, delay, frequency):
    """Feedback over reference edge time, at the given frequencies below reference_hz / 2."""
    period = 1 / reference_hz
    if not 0 <= delay < period:
        raise ValueError(f"loop delay {delay} must lie within one reference period")
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = loop_filter.state_matrix(values)
    matrix[3, 2] = kv / RATIO / reference_hz
    charge = np.zeros(4)
    charge[:3] = loop_filter.input_vector(values) * current
    whole = expm(matrix * period)
    rest = expm(matrix * (period - delay)) @ charge
    output = np.array([0.0, 0.0, 0.0, 1.0])
    z = np.exp(2j * np.pi * np.asarray(frequency) * period)
    identity = np.eye(4)
    open_loop = np.array([output @ np.linalg.solve(point * identity - whole, rest) for point in z])
    return open_loop / (1 + open_loop)


def figures(params, band, reference_hz, icp, vtune=None, kv=None, current=None, points=2000):
    """Bandwidth (Hz) and peaking (dB) of the closed loop, with its lock point.

    vtune, kv and current replace the lock point's own values where given.
    """
    point = lock_point(params, band, reference_hz, icp)
    if vtune is not None:
        point["vtune"] = vtune
        point["kv"] = Oscillator(params).gain(band, vtune)
        point["current"] = Pump(params).gain(icp, vtune)
    if kv is not None:
        point["kv"] = kv
    if current is not None:
        point["current"] = current
    frequency = np.logspace(4, np.log10(0.45 * reference_hz), points)
    response = closed_loop(loop_filter.check(params["filter"]), point["current"], point["kv"],
                           reference_hz, point["delay"], frequency)
    bandwidth, peaking = bandwidth_and_peaking(frequency, np.abs(response))
    return dict(point, bandwidth=bandwidth, peaking=peaking)
