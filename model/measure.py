"""Figures that bench model and bench loop print from the model's results.

Every function raises MeasurementError on a missing or garbled input rather
than return a figure it could not measure.
"""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasurementError(f"{name} needs {minimum} or more values")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def bandwidth_and_peaking(frequency, magnitude):
    """-3 dB bandwidth (Hz) and peaking (dB) of a low-pass closed-loop response.

    Both are taken against the response at the lowest frequency, which must
    lie well inside the loop bandwidth. The -3 dB point is the first fall
    below 1/sqrt(2) after the peak, interpolated in log frequency and dB.
    """
    frequency = _array(frequency, "frequency", 10)
    magnitude = _array(magnitude, "magnitude", 10)
    if frequency.size != magnitude.size:
        raise MeasurementError("frequency and magnitude differ in length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude must be positive")
    relative = 20 * np.log10(magnitude / magnitude[0])
    peak = int(np.argmax(relative))
    below = np.nonzero(relative[peak:] < -10 * math.log10(2))[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its low-frequency value")
    index = peak + int(below[0])
    if index == 0:
        raise MeasurementError("the response starts below its own -3 dB point")
    level = -10 * math.log10(2)
    low, high = relative[index - 1], relative[index]
    share = (low - level) / (low - high)
    log_f = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index])
                                                       - math.log10(frequency[index - 1]))
    return 10 ** log_f, float(relative[peak])


def lock_figure(result):
    """Lock time in microseconds from a lock run's result, which must show a lock.

    result is run_lock's dict. A run that did not lock, or that set ERR,
    has no lock time, and neither has one whose time is missing or garbled.
    """
    if not isinstance(result, dict):
        raise MeasurementError("no lock run result")
    if result.get("locked") is not True or result.get("err") is not False:
        raise MeasurementError(f"the logic did not lock (locked {result.get('locked')}, ERR {result.get('err')})")
    value = result.get("lock_us")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"lock time {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"lock time {value!r} us is out of range")
    return float(value)


def largest_difference_pct(model, reference):
    """Largest cycle-by-cycle difference of two edge-error runs, as a share of
    the reference run's largest error, in percent."""
    model = _array(model, "model errors", 1)
    reference = _array(reference, "reference errors", 1)
    if model.size != reference.size:
        raise MeasurementError(f"the runs have {model.size} and {reference.size} cycles")
    scale = float(np.max(np.abs(reference)))
    if scale == 0:
        raise MeasurementError("the reference run has no error to compare against")
    return 100 * float(np.max(np.abs(model - reference))) / scale


def pulse_offset(errors, charges):
    """Edge error at which the pump's net charge per cycle crosses zero.

    errors are the reference-to-feedback edge errors of the cycles (seconds,
    positive for a late feedback edge) and charges the net charge into VCP of
    the same cycles. The zero of their least-squares line is the static
    offset of a loop locked at that VCP. The charge must rise with the error,
    clearly above its scatter, and the zero may lie at most one swept span
    beyond the swept errors.
    """
    errors = _array(errors, "edge errors", 4)
    charges = _array(charges, "charges", 4)
    if errors.size != charges.size:
        raise MeasurementError(f"{errors.size} edge errors but {charges.size} charges")
    span = float(np.ptp(errors))
    if span == 0:
        raise MeasurementError("the edge errors do not vary")
    (slope, intercept), covariance = np.polyfit(errors, charges, 1, cov="unscaled")
    residual = charges - (slope * errors + intercept)
    spread = math.sqrt(max(float(covariance[0, 0]) * float(np.sum(residual ** 2)) / (errors.size - 2), 0.0))
    if slope <= 3 * spread:
        raise MeasurementError(f"the charge does not rise with the edge error (slope {slope:.3e} C/s)")
    zero = -intercept / slope
    if not errors.min() - span <= zero <= errors.max() + span:
        raise MeasurementError(f"the zero crossing at {zero * 1e12:.1f} ps lies far outside the swept errors")
    return float(zero)


def offset_drift(offsets):
    """Larger magnitude of the static offsets measured at the ends of the control range."""
    offsets = _array(offsets, "static offsets", 2)
    return float(np.max(np.abs(offsets)))
