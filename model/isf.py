"""Impulse sensitivity of an oscillator from charge kicks in one transient."""

import math

import numpy as np


class IsfError(ValueError):
    pass


def _waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise IsfError("time and waveform differ in shape")
    if time.size < 3:
        raise IsfError("the waveform has fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise IsfError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise IsfError("time does not increase")
    return time, wave


def rising_crossings(time, wave):
    """Rising zero crossings, linearly interpolated."""
    time, wave = _waveform(time, wave)
    index = np.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def extract(time, wave, kicks, start, settle, guard, drift=3):
    """Phase shift left by each kick, and the phase at which it came.

    The rising zero crossings after start are fitted by one period, a
    polynomial of order drift in time for slow frequency drift (the
    transistors' self-heating), and an offset for each stretch between kicks.
    A stretch begins settle seconds after its kick, once the amplitude has
    recovered, and ends guard seconds before the next kick. Phase is zero at
    a rising crossing, and a positive shift is an advance.
    """
    crossings = rising_crossings(time, wave)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or not np.all(np.isfinite(kicks)):
        raise IsfError("kick times are missing or not finite")
    if np.any(np.diff(kicks) <= 0):
        raise IsfError("kick times do not increase")
    if crossings.size == 0:
        raise IsfError("the waveform never crosses zero rising")
    if kicks[0] <= start or kicks[-1] >= crossings[-1]:
        raise IsfError("a kick lies outside the measured stretch of the waveform")
    if drift < 1:
        raise IsfError("drift order must be 1 or more")

    crossings = crossings[crossings > start]
    if crossings.size < kicks.size + drift + 2:
        raise IsfError(f"only {crossings.size} rising crossings after {start:.3e} s")
    period_guess = float(np.median(np.diff(crossings)))

    bounds = np.concatenate(([start - settle], kicks, [np.inf]))
    stretch = np.full(crossings.size, -1)
    for index in range(kicks.size + 1):
        inside = (crossings >= bounds[index] + settle) & (crossings < bounds[index + 1] - guard)
        stretch[inside] = index
    counts = np.bincount(stretch[stretch >= 0], minlength=kicks.size + 1)
    if np.any(counts < 1):
        raise IsfError(f"no crossing settles between kicks {int(np.argmin(counts))} and "
                       f"{int(np.argmin(counts)) + 1}")

    used = stretch >= 0
    times = crossings[used]
    cycles = np.round((times - times[0]) / period_guess)
    if np.any(np.diff(cycles) <= 0):
        raise IsfError("the crossings do not advance one cycle at a time")

    # unknowns in units of the period, so that lstsq sees columns of like size
    scaled = cycles / cycles[-1]
    matrix = np.zeros((times.size, kicks.size + 1 + drift))
    matrix[:, 0] = cycles
    for order in range(2, drift + 1):
        matrix[:, order - 1] = scaled ** order
    matrix[np.arange(times.size), stretch[used] + drift] = 1.0
    measured = (times - times[0]) / period_guess
    solution, _, rank, _ = np.linalg.lstsq(matrix, measured, rcond=None)
    if rank < matrix.shape[1]:
        raise IsfError("the crossing fit is singular")
    period = float(solution[0]) * period_guess
    offsets = solution[drift:] * period_guess + times[0]
    residual = (measured - matrix @ solution) * period_guess
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if rms > 0.01 * period:
        raise IsfError("the crossings do not follow one period between kicks")

    before = np.searchsorted(times, kicks) - 1
    if np.any(before < 0):
        raise IsfError("a kick has no settled crossing before it")
    # the local period, from the fit at the crossing before each kick and the next one
    following = matrix[before].copy()
    following[:, 0] += 1
    for order in range(2, drift + 1):
        following[:, order - 1] = ((cycles[before] + 1) / cycles[-1]) ** order
    fitted = (matrix[before] @ solution) * period_guess + times[0]
    local = (following @ solution) * period_guess + times[0] - fitted
    return dict(
        phase=np.mod(2 * np.pi * (kicks - fitted) / local, 2 * np.pi),
        shift=2 * np.pi * (offsets[:-1] - offsets[1:]) / period,
        period=period,
        residual=rms,
    )


def fit_sensitivity(phase, shift, charge, harmonics):
    """Fourier coefficients of the sensitivity (rad/C) and a shift common to every kick.

    shift = charge * h(phase) + common. The common term takes up what every
    kick leaves whatever its sign, such as the integrator's restart at the
    kick's corners, so kicks of both signs are needed.
    """
    phase, shift, charge = (np.asarray(value, dtype=float) for value in (phase, shift, charge))
    if not (phase.ndim == 1 and phase.shape == shift.shape == charge.shape):
        raise IsfError("phase, shift and charge differ in shape")
    if not all(np.all(np.isfinite(value)) for value in (phase, shift, charge)):
        raise IsfError("phase, shift or charge holds a number that is not finite")
    if np.any(charge == 0) or np.all(charge > 0) or np.all(charge < 0):
        raise IsfError("kicks of both signs, none of zero charge, are needed")
    if phase.size < 2 * harmonics + 4:
        raise IsfError(f"{phase.size} kicks cannot fit {harmonics} harmonics")
    unit = float(np.max(np.abs(charge)))
    matrix = np.hstack([_basis(phase, harmonics) * (charge / unit)[:, None],
                        np.ones((phase.size, 1))])
    solution, _, rank, _ = np.linalg.lstsq(matrix, shift, rcond=None)
    if rank < matrix.shape[1]:
        raise IsfError("the kick phases are too clustered for the Fourier fit")
    misfit = shift - matrix @ solution
    return dict(coefficients=solution[:-1] / unit, common=float(solution[-1]),
                misfit=float(np.sqrt(np.mean(misfit ** 2))))


def fourier_value(coefficients, phase):
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.ndim != 1 or coefficients.size % 2 != 1:
        raise IsfError("Fourier coefficients must be c0 followed by cosine and sine pairs")
    phase = np.asarray(phase, dtype=float)
    values = _basis(phase.reshape(-1), (coefficients.size - 1) // 2) @ coefficients
    return values.reshape(phase.shape) if phase.ndim else float(values[0])


def rms(coefficients):
    """Root mean square over one cycle of a Fourier series."""
    coefficients = np.asarray(coefficients, dtype=float)
    return math.sqrt(coefficients[0] ** 2 + 0.5 * float(np.sum(coefficients[1:] ** 2)))


def _basis(phase, harmonics):
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.stack(columns, axis=1)
