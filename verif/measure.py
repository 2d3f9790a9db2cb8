"""Lock time from a sampled LOCK trace, and the logic's gain measurement and trim rule."""

import math
import re
from pathlib import Path


class NoLock(ValueError):
    """LOCK did not rise and stay high."""


def lock_time(samples, release, hold=0.0):
    """Seconds from release to the rise of LOCK after which it stays high.

    samples holds (time, level) pairs in rising time order, levels 0 or 1. The
    rise must come after release and LOCK must then stay high for at least hold
    seconds up to the last sample.
    """
    if not isinstance(release, (int, float)) or not math.isfinite(release):
        raise ValueError(f"release time {release!r} is not a number")
    if not samples:
        raise ValueError("the LOCK trace is empty")
    last_time = -math.inf
    for entry in samples:
        if len(entry) != 2:
            raise ValueError(f"trace entry {entry!r} is not a (time, level) pair")
        time, level = entry
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise ValueError(f"trace time {time!r} is not a number")
        if time < last_time:
            raise ValueError(f"trace time {time} comes after {last_time}")
        if isinstance(level, bool) or level not in (0, 1):
            raise ValueError(f"LOCK level {level!r} is neither 0 nor 1")
        last_time = time

    if samples[-1][1] != 1:
        raise NoLock("LOCK is low at the end of the trace")
    low = [time for time, level in samples if level == 0]
    if not low:
        raise ValueError("the trace never shows LOCK low, so its rise is unknown")
    rise = next(time for time, level in samples if level == 1 and time > low[-1])
    if rise < release:
        raise ValueError(f"LOCK rose at {rise} before the release at {release}")
    if samples[-1][0] - rise < hold:
        raise NoLock(f"LOCK held for {samples[-1][0] - rise:.3g} s, less than {hold:.3g} s")
    return rise - release


def rtl_parameter(name, module, source=None):
    """Default of an integer parameter of one of the logic's modules, given exactly once."""
    source = Path(source) if source else Path(__file__).resolve().parent.parent / "rtl" / f"{module}.sv"
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", source.read_text())
    if len(found) != 1:
        raise ValueError(f"{source} does not give {name} exactly once")
    return int(found[0])


def trim_constant(source=None):
    """The trim constant K, the default of the parameter in the logic's top module."""
    return rtl_parameter("K", "pll_logic", source)


def gain_window(source=None):
    """LCLK cycles of each count of the gain measurement, from the logic's calibration block."""
    return rtl_parameter("GAIN_WINDOW", "calibration", source)


def count_difference(low_hz, high_hz, reference_hz, window=None):
    """N5 - N3 that the gain measurement reads from the oscillator at 3VDD/8 and 5VDD/8.

    fcount counts the 800 MHz output (the oscillator over 8) for window cycles
    of LCLK (REF / 2). Each count drops a fraction of an edge that depends on
    the phase at the gate, so the difference is taken to its nearest whole count.
    """
    for value in (low_hz, high_hz, reference_hz):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"frequency {value!r} is not a number")
    if reference_hz <= 0:
        raise ValueError(f"reference {reference_hz} Hz is not positive")
    window = gain_window() if window is None else window
    counts = (high_hz - low_hz) / 8 * window * 2 / reference_hz
    return math.floor(counts + 0.5)


def pump_code(difference, constant=None):
    """ICP by the trim rule, round(K / (N5 - N3)) clamped to 1..63.

    A difference of zero or less gives the top code, as the logic does.
    """
    if isinstance(difference, bool) or not isinstance(difference, int):
        raise ValueError(f"count difference {difference!r} is not a whole number")
    if difference <= 0:
        return 63
    constant = trim_constant() if constant is None else constant
    return min(63, max(1, math.floor(constant / difference + 0.5)))


def half_match(source=None):
    """Largest difference in counts between the two halves of a count, from the calibration block."""
    return rtl_parameter("HALF_MATCH", "calibration", source)


def paired_total(halves, match=None):
    """A verifying or gain count from its halves, paired as the logic pairs them.

    halves holds the half counts of one measurement in the order taken. A half
    within match of either of the two halves before it completes the count
    with that one, and a half that matches neither is kept for the next, so a
    half lengthened by a missing reference edge is left out.
    """
    match = half_match() if match is None else match
    last = older = None
    for index, value in enumerate(halves):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"count {value!r} is not a count")
        if last is not None and abs(value - last) <= match:
            total = last + value
        elif older is not None and abs(value - older) <= match:
            total = older + value
        else:
            older, last = last, value
            continue
        if index != len(halves) - 1:
            raise ValueError(f"{len(halves) - index - 1} halves follow the pair that completed the count")
        return total
    raise ValueError(f"no two of the halves {list(halves)} lie within {match} counts")


def last_run(counts, fsel):
    """Counts of the last measurement at one tap: the last unbroken run of windows at fsel."""
    run = []
    for item in reversed(counts):
        if item.get("fsel") == fsel:
            run.append(item["count"])
        elif run:
            break
    return run[::-1]


def trim_code(counts, constant=None, match=None):
    """Pump code by the trim rule, round(constant / (N5 - N3)) clamped to 1..63.

    counts holds dicts with fsel and count, in the order measured. N3 and N5
    are the last measurements at each tap (fsel 1 for 3VDD/8, 2 for 5VDD/8),
    each made of halves paired by paired_total, and a difference of zero or
    less gives the top code.
    """
    low, high = last_run(counts, 1), last_run(counts, 2)
    if not low or not high:
        raise ValueError("no count at one of the forced taps")
    return pump_code(paired_total(high, match) - paired_total(low, match), constant)


def band_steps(frequency, band, vtune, target_hz):
    """Distance of a band from target_hz at vtune, in steps to its neighbour.

    frequency(band, vtune) gives the oscillator frequency in Hz.
    """
    if not 0 <= band <= 127:
        raise ValueError(f"band {band!r} is outside 0..127")
    here = frequency(band, vtune)
    there = frequency(band + 1 if band < 127 else band - 1, vtune)
    if not math.isfinite(here) or not math.isfinite(there) or here == there:
        raise ValueError(f"band {band} has no step to its neighbour at {vtune} V")
    return (here - target_hz) / abs(here - there)
