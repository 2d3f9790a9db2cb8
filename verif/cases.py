"""Cases of the logic bench, run one after another in one simulator."""

import traceback

import cocotb

from model.loop import Loop
from model.params import load
from model.span import scale_gain
from verif import sim
from verif.harness import Harness
from verif.measure import NoLock, band_steps, last_run, lock_time, paired_total, trim_code
from verif.registers import register_case

LOCK_LIMIT = 40e-6
HOLD = 3e-6
MARGIN = 20e-9
RELEASE = 100e-9
CONTROL = 0x0
STATUS = 0x8
SLIP_COUNT = 0x9
ERROR = 0x2
LOSS = 0x4
GAIN_FAULT = 0x8
SATURATED = 0x100
ENABLES = 0x7
RESTART = 0x10
SEARCH, VERIFY, GAIN_LOW, GAIN_HIGH, TRACKING = 1, 2, 3, 4, 6
HALF_WINDOWS = {VERIFY: 128, GAIN_LOW: 384, GAIN_HIGH: 384}
RELOCK_LIMIT = 15e-6
PUMP_START = 1.2e-6
MANUAL_BAND = 0x1
MANUAL_ICP = 0x2
MANUAL = 0x8
TUNING_RANGE = (0.3, 0.9)
BAND_TOLERANCE = 2


def new_loop(case, reference_hz):
    params = load(case["params"])
    if "gain" in case:
        params = scale_gain(params, case["gain"])
    return Loop(params, reference_hz=reference_hz, oscillator_phase=case.get("oscillator_phase", 0.25))


async def acquire(dut, case, reference_hz):
    """Reset, release and run until LOCK rises and holds, or the time limit passes."""
    loop = new_loop(case, reference_hz)
    harness = Harness(dut, loop, lclk_parity=case.get("lclk_parity", 0), seed=case.get("seed", 1))
    await harness.start()
    release = RELEASE
    harness.release_reset(release)
    await harness.run_until(release + 1.5 * LOCK_LIMIT, stop=lambda h: h.outputs.get("LOCK") == 1)
    if harness.outputs.get("LOCK") == 1:
        await harness.run_until(loop.time + HOLD + MARGIN)
    try:
        lock_us = lock_time(harness.lock_samples, release, hold=HOLD) * 1e6
    except NoLock:
        lock_us = None
    return harness, lock_us


def summary(harness):
    return dict(band=harness.outputs.get("BAND"), icp=harness.outputs.get("ICP"),
                err=bool(harness.outputs.get("ERR")), violations=harness.violations[:5],
                counts=[(item["window"], item["fsel"], item["band"], item["count"]) for item in harness.counts])


def judge(dut, harness, reference_hz, lock_us, timed=True):
    """Result of a calibration that should end in lock on the right band with the right trim."""
    result = dict(lock_us=lock_us, locked=lock_us is not None, **summary(harness))
    problems = list(harness.violations[:3])
    try:
        wanted_icp = trim_code(harness.counts, int(dut.K.value))
    except ValueError as error:
        wanted_icp = str(error)
    if wanted_icp != result["icp"]:
        problems.append(f"ICP {result['icp']}, the trim rule gives {wanted_icp}")
    loop = harness.loop
    result["band_steps"] = band_steps(loop.oscillator.frequency, result["band"], loop.vdd / 2,
                                      32 * reference_hz)
    if abs(result["band_steps"]) > BAND_TOLERANCE:
        problems.append(f"band {result['band']} is {result['band_steps']:.1f} steps from the target")
    if lock_us is None:
        problems.append("LOCK did not rise and hold")
    elif timed and lock_us > LOCK_LIMIT * 1e6:
        problems.append(f"lock took {lock_us:.2f} us")
    if result["err"]:
        problems.append("ERR set")
    result["passed"] = not problems
    result["problems"] = problems
    return result


async def lock_case(dut, case):
    harness, lock_us = await acquire(dut, case, case["reference_hz"])
    result = judge(dut, harness, case["reference_hz"], lock_us, timed=case.get("timed", True))
    result["detail"] = "; ".join(result["problems"]) or (f"locked in {lock_us:.2f} us at band "
                                                         f"{result['band']}, ICP {result['icp']}")
    return result


async def end_band_case(dut, case):
    """Lock at band 127 with the target half a step below it, where ERR must stay low.

    The reference lies below the low bin, so its cycles are longer and the lock
    time is not held to the limit here.
    """
    loop = new_loop(case, 200e6)
    middle = loop.vdd / 2
    bottom = loop.oscillator.frequency(127, middle)
    step = loop.oscillator.frequency(126, middle) - bottom
    reference_hz = (bottom - 0.5 * step) / 32
    result = await lock_case(dut, dict(case, reference_hz=reference_hz, timed=False))
    if result["band"] != 127:
        result["passed"] = False
        result["detail"] = f"search ended at band {result['band']}, not 127; " + result["detail"]
    result["detail"] += f" ({reference_hz / 1e6:.2f} MHz reference)"
    return result


def reachable(loop, reference_hz):
    """True when some band reaches 32 times the reference inside the tuning range."""
    target = 32 * reference_hz
    for band in range(128):
        low = loop.oscillator.frequency(band, TUNING_RANGE[0])
        high = loop.oscillator.frequency(band, TUNING_RANGE[1])
        if min(low, high) <= target <= max(low, high):
            return True
    return False


async def error_case(dut, case):
    reference_hz = case["reference_hz"]
    loop = new_loop(case, reference_hz)
    if reachable(loop, reference_hz):
        return dict(passed=False, detail=f"{reference_hz / 1e6:.2f} MHz is inside a band of this set")
    harness = Harness(dut, loop, seed=case.get("seed", 1))
    await harness.start()
    harness.release_reset(RELEASE)
    await harness.run_until(RELEASE + LOCK_LIMIT, stop=lambda h: h.outputs.get("ERR") == 1)
    err_time = harness.first_rise("ERR")
    if err_time is not None:
        await harness.run_until(loop.time + 2e-6)
    problems = list(harness.violations[:3])
    if err_time is None:
        problems.append("ERR never rose")
    elif harness.outputs["ERR"] != 1:
        problems.append("ERR did not stay set")
    if harness.first_rise("LOCK") is not None:
        problems.append("LOCK rose")
    wanted_band = case["band"]
    if harness.outputs.get("BAND") != wanted_band:
        problems.append(f"search ended at band {harness.outputs.get('BAND')}, not {wanted_band}")
    result = summary(harness)
    result["err_us"] = None if err_time is None else (err_time - RELEASE) * 1e6
    result["passed"] = not problems
    result["detail"] = "; ".join(problems) or f"ERR at {result['err_us']:.2f} us, band {wanted_band}, LOCK low"
    return result


async def restarted(harness, after, cycles=8, search_within=0.0):
    """True when the calibration starts again (FRC high) within a few cycles of after, and the
    search (BAND 64) within search_within more.
    """
    await harness.run_cycles(cycles)
    frc = harness.first_rise("FRC", after)
    if search_within:
        await harness.run_until(harness.loop.time + search_within,
                                stop=lambda h: h.outputs.get("BAND") == 64)
    band = next((time for time, value in harness.traces["BAND"] if time >= after and value == 64), None)
    return frc is not None and band is not None


async def drift_case(dut, case):
    harness, lock_us = await acquire(dut, case, case["reference_hz"])
    if lock_us is None:
        return dict(passed=False, detail="no lock before the drift")
    loop = harness.loop
    start = loop.time
    loop.scale_frequency(case["factor"], stuck=True)
    await harness.run_until(start + case["within"], stop=lambda h: h.outputs.get("LOCK") == 0)
    fall = harness.first_fall("LOCK", start)
    problems = []
    if fall is None:
        problems.append(f"LOCK stayed high for {case['within'] * 1e6:.1f} us")
    else:
        # the present band is counted first, and misses by the drift
        if not await restarted(harness, fall, search_within=case["search_within"]):
            problems.append("the search did not restart after the verifying count")
        if not await harness.read_register(STATUS) & LOSS:
            problems.append("loss-of-lock bit not set")
    result = summary(harness)
    result["fall_us"] = None if fall is None else (fall - start) * 1e6
    result["passed"] = not problems
    result["detail"] = "; ".join(problems) or f"LOCK fell {result['fall_us']:.2f} us after the drift"
    return result


async def stopped_case(dut, case):
    reference_hz = case["reference_hz"]
    harness, lock_us = await acquire(dut, case, reference_hz)
    if lock_us is None:
        return dict(passed=False, detail="no lock before the reference stopped")
    loop = harness.loop
    start = loop.time
    loop.set_reference(None)
    await harness.run_until(start + case["stopped"])
    fall = harness.first_fall("LOCK", start)
    problems = []
    if fall is None or fall - start > case["within"]:
        problems.append("LOCK did not fall while the reference was stopped")
    elif any(level for time, level in harness.lock_samples if time > fall):
        problems.append("LOCK rose again while the reference was stopped")
    loop.set_reference(reference_hz)
    back = loop.time
    if not await restarted(harness, back, cycles=16):
        problems.append("the search did not restart when the reference returned")
    if not await harness.read_register(STATUS) & LOSS:
        problems.append("loss-of-lock bit not set")
    result = summary(harness)
    result["fall_ns"] = None if fall is None else (fall - start) * 1e9
    result["passed"] = not problems
    result["detail"] = "; ".join(problems) or f"LOCK fell {result['fall_ns']:.0f} ns after the reference stopped"
    return result


async def bin_change_case(dut, case):
    first, second = case["reference_hz"], case["new_reference_hz"]
    harness, lock_us = await acquire(dut, case, first)
    if lock_us is None:
        return dict(passed=False, detail="no lock before the bin change")
    loop = harness.loop
    old_band = harness.outputs["BAND"]
    change = loop.time
    loop.set_reference(second)
    await harness.run_until(change + 1.5 * LOCK_LIMIT,
                            stop=lambda h: h.first_fall("LOCK", change) is not None
                            and h.outputs.get("LOCK") == 1)
    if harness.outputs.get("LOCK") == 1:
        await harness.run_until(loop.time + HOLD + MARGIN)
    problems = list(harness.violations[:3])
    try:
        relock_us = lock_time([item for item in harness.lock_samples if item[0] >= change],
                              change, hold=HOLD) * 1e6
    except (NoLock, ValueError) as error:
        relock_us = None
        problems.append(f"no relock ({error})")
    if relock_us is not None and relock_us > LOCK_LIMIT * 1e6:
        problems.append(f"relock took {relock_us:.2f} us")
    result = summary(harness)
    result.update(relock_us=relock_us, old_band=old_band)
    result["passed"] = not problems
    result["detail"] = "; ".join(problems) or (f"relocked in {relock_us:.2f} us, band {old_band} "
                                               f"to {result['band']}")
    return result


def search_window(window):
    """LCLK cycles of a window of the band search, MSB first."""
    return 128 if window < 5 else 256


def searches(harness, after=0.0):
    """Band searches started after a time, seen as search windows at band 64."""
    return sum(1 for item in harness.counts
               if item["start"] >= after and item["band"] == 64 and item["state"] == SEARCH
               and item["window"] == 128)


def repeated(harness):
    """Windows counted again: past one at a search step, or past the two halves of a verifying
    or gain count, at one band and tap.
    """
    runs = []
    for item in harness.counts:
        key = (item["state"], item["band"], item["fsel"], item["window"])
        if runs and runs[-1][0] == key:
            runs[-1][1].append(item)
        else:
            runs.append((key, [item]))
    return [item for key, items in runs for item in items[2 if key[0] in HALF_WINDOWS else 1:]]


async def relock(harness, since, stop_time):
    """Run until LOCK rises and holds after since; its time from since in us, or None."""
    await harness.run_until(stop_time, stop=lambda h: h.outputs.get("LOCK") == 1)
    if harness.outputs.get("LOCK") == 1:
        await harness.run_until(harness.loop.time + HOLD + MARGIN)
    try:
        return lock_time([item for item in harness.lock_samples if item[0] >= since],
                         since, hold=HOLD) * 1e6
    except (NoLock, ValueError):
        return None


async def bin_change_search_case(dut, case):
    """The reference changes bin inside one window of the first band search."""
    first, second = case["reference_hz"], case["new_reference_hz"]
    loop = new_loop(case, first)
    harness = Harness(dut, loop, seed=case.get("seed", 1))
    await harness.start()
    harness.release_reset(RELEASE)
    if not await into_window(harness, SEARCH, case["window"], case["fraction"]):
        return dict(passed=False, detail=f"the search never reached window {case['window']}")
    change = loop.time
    loop.set_reference(second)
    await harness.run_until(change + 1.5 * LOCK_LIMIT, stop=lambda h: h.outputs.get("LOCK") == 1)
    if harness.outputs.get("LOCK") == 1:
        await harness.run_until(loop.time + HOLD + MARGIN)
    try:
        relock_us = lock_time(harness.lock_samples, change, hold=HOLD) * 1e6
    except (NoLock, ValueError):
        relock_us = None
    result = judge(dut, harness, second, relock_us)
    result["searches"] = searches(harness)
    result["detail"] = "; ".join(result["problems"]) or (
        f"changed {(change - RELEASE) * 1e6:.2f} us after the release, in window {case['window']}; "
        f"{result['searches']} searches, locked {relock_us:.2f} us after the change at band "
        f"{result['band']}, ICP {result['icp']}")
    return result


async def reference_gap_search_case(dut, case):
    """A gap in the reference, shorter than the watchdog, inside one window of the search."""
    reference_hz = case["reference_hz"]
    loop = new_loop(case, reference_hz)
    harness = Harness(dut, loop, seed=case.get("seed", 1))
    await harness.start()
    harness.release_reset(RELEASE)
    if not await into_window(harness, SEARCH, case["window"], case["fraction"]):
        return dict(passed=False, detail=f"the search never reached window {case['window']}")
    start = loop.time + 1e-9
    loop.drop_reference(start, start + case["gap"])
    await harness.run_until(RELEASE + 1.5 * LOCK_LIMIT, stop=lambda h: h.outputs.get("LOCK") == 1)
    if harness.outputs.get("LOCK") == 1:
        await harness.run_until(loop.time + HOLD + MARGIN)
    try:
        lock_us = lock_time(harness.lock_samples, RELEASE, hold=HOLD) * 1e6
    except (NoLock, ValueError):
        lock_us = None
    result = judge(dut, harness, reference_hz, lock_us)
    again = [item for item in repeated(harness) if item["start"] > start]
    result["repeated"] = len(again)
    if not again:
        result["problems"].append("no window was counted again after the gap")
    elif again[0]["start"] - start > 3e-6:
        result["problems"].append(f"the window after the gap was repeated only "
                                  f"{(again[0]['start'] - start) * 1e6:.2f} us later")
    result["passed"] = not result["problems"]
    result["detail"] = "; ".join(result["problems"]) or (
        f"{case['gap'] * 1e9:.0f} ns gap {(start - RELEASE) * 1e6:.2f} us after the release, in "
        f"window {case['window']}; window at band {again[0]['band']} counted again; locked in "
        f"{lock_us:.2f} us at band {result['band']}, ICP {result['icp']}")
    return result


def drop_edge(loop, after):
    """Leave out the first REF edge after a time; return its time."""
    edge = next(time for time in loop.reference_edges(after, after + 1e-6) if time > after + 1e-12)
    loop.drop_reference(edge - 0.1e-9, edge + 0.1e-9)
    return edge


async def single_slip_case(dut, case):
    harness, lock_us = await acquire(dut, case, case["reference_hz"])
    if lock_us is None:
        return dict(passed=False, detail="no lock before the slip")
    loop = harness.loop
    edge = drop_edge(loop, loop.time + case["delay"])
    await harness.run_until(edge + case["watch"])
    fall = harness.first_fall("LOCK", edge - 1e-6)
    problems = list(harness.violations[:3])
    if fall is not None:
        problems.append(f"LOCK fell {(fall - edge) * 1e6:.2f} us after the missing edge")
    slips = await harness.read_register(SLIP_COUNT)
    if slips != 1:
        problems.append(f"slip count {slips}, not 1")
    if await harness.read_register(STATUS) & LOSS:
        problems.append("loss-of-lock bit set")
    result = summary(harness)
    result.update(slips=slips, passed=not problems)
    result["detail"] = "; ".join(problems) or (f"LOCK held {case['watch'] * 1e6:.1f} us past the "
                                               f"missing edge, slip count {slips}")
    return result


async def two_slips(dut, case, within):
    """Lock, then leave out two REF edges case["spacing"] apart and run until LOCK falls.

    Returns the harness, the two edges and the fall of LOCK (None when it held
    for within past the second edge), or None when the loop never locked.
    """
    harness, lock_us = await acquire(dut, case, case["reference_hz"])
    if lock_us is None:
        return None
    loop = harness.loop
    first = drop_edge(loop, loop.time + case["delay"])
    second = drop_edge(loop, first + case["spacing"])
    await harness.run_until(second + within, stop=lambda h: h.outputs.get("LOCK") == 0)
    return harness, first, second, harness.first_fall("LOCK", first - 1e-6)


async def double_slip_case(dut, case):
    slipped = await two_slips(dut, case, case["within"])
    if slipped is None:
        return dict(passed=False, detail="no lock before the slips")
    harness, first, second, fall = slipped
    problems = list(harness.violations[:3])
    if fall is None:
        problems.append(f"LOCK stayed high {case['within'] * 1e6:.1f} us past the second slip")
    else:
        if fall < second:
            problems.append(f"LOCK fell {(second - fall) * 1e9:.0f} ns before the second slip")
        await harness.run_cycles(8)
        if harness.first_rise("FRC", fall) is None:
            problems.append("the calibration did not start again")
        if not await harness.read_register(STATUS) & LOSS:
            problems.append("loss-of-lock bit not set")
    slips = await harness.read_register(SLIP_COUNT)
    if slips != 2:
        problems.append(f"slip count {slips}, not 2")
    result = summary(harness)
    result["fall_ns"] = None if fall is None else (fall - second) * 1e9
    result["passed"] = not problems
    result["detail"] = "; ".join(problems) or (f"edges {(second - first) * 1e9:.0f} ns apart left out; "
                                               f"LOCK fell {result['fall_ns']:.0f} ns after the second, "
                                               f"calibration started again, slip count 2")
    return result


async def oscillator_off_case(dut, case):
    """The oscillator disabled in lock, by its enable bit and then stopped with the enables set."""
    harness, lock_us = await acquire(dut, case, case["reference_hz"])
    if lock_us is None:
        return dict(passed=False, detail="no lock before the oscillator was disabled")
    loop = harness.loop
    problems = list(harness.violations[:3])
    falls = []

    off = loop.time
    await harness.write_register(CONTROL, ENABLES & ~0x2)
    await harness.run_until(off + case["within"] + case["watch"])
    fall = harness.first_fall("LOCK", off)
    if fall is None or fall - off > case["within"]:
        problems.append("LOCK did not fall when EN_VCO was cleared")
    falls.append(None if fall is None else fall - off)
    await harness.write_register(CONTROL, ENABLES)

    back = loop.time
    again_us = await relock(harness, back, back + 1.5 * LOCK_LIMIT)
    if again_us is None:
        problems.append("no lock after the oscillator was enabled again")
    else:
        stop = loop.time
        harness.hold(en_vco=False)
        await harness.run_until(stop + case["within"] + case["watch"])
        fall = harness.first_fall("LOCK", stop)
        if fall is None or fall - stop > case["within"]:
            problems.append("LOCK did not fall when the oscillator stopped with its enable set")
        elif any(level for time, level in harness.lock_samples if time > fall):
            problems.append("LOCK rose again with the oscillator stopped")
        falls.append(None if fall is None else fall - stop)
    result = summary(harness)
    result["fall_ns"] = [None if time is None else time * 1e9 for time in falls]
    result["passed"] = not problems
    result["detail"] = "; ".join(problems) or (
        f"LOCK fell {result['fall_ns'][0]:.0f} ns after EN_VCO was cleared and "
        f"{result['fall_ns'][1]:.0f} ns after the oscillator stopped with its enable set")
    return result


async def trimmed(dut, case, reference_hz):
    """Reset, release and run until FRC falls after the trim.

    Returns the harness and the time of that fall from the release, or None.
    """
    loop = new_loop(case, reference_hz)
    harness = Harness(dut, loop, seed=case.get("seed", 1))
    await harness.start()
    harness.release_reset(RELEASE)
    await harness.run_until(RELEASE + case["within"], stop=lambda h: h.outputs.get("FRC") == 0)
    release = harness.first_fall("FRC", RELEASE)
    return harness, None if release is None else release - RELEASE


async def trim_saturated_case(dut, case):
    """The saturation bit clear after an ordinary lock, and set by trims driven to 63 and to 1.

    The oscillator gain is scaled about VDD/2, so the band search ends as at the
    typical gain and only the count difference moves. At fifty times the gain the
    tank has no frequency above about 0.9 V, so STATUS is read and the restart
    written within a few cycles of FRC falling, before VTUNE can move.
    """
    reference_hz = case["reference_hz"]
    constant = int(dut.K.value)
    problems, runs = [], []

    # ordinary lock
    harness, lock_us = await acquire(dut, case, reference_hz)
    result = judge(dut, harness, reference_hz, lock_us)
    problems += result["problems"]
    status = await harness.read_register(STATUS)
    if status & SATURATED:
        problems.append(f"saturation bit set after a lock at ICP {result['icp']}")
    runs.append(dict(gain=1.0, icp=result["icp"], status=status, lock_us=lock_us))

    # gains scaled to either end of the code range
    for gain in case["gains"]:
        harness, trim_s = await trimmed(dut, dict(case, gain=gain), reference_hz)
        wanted = 63 if gain < 1 else 1
        icp = harness.outputs.get("ICP")
        try:
            difference = (paired_total(last_run(harness.counts, 2))
                          - paired_total(last_run(harness.counts, 1)))
        except ValueError:
            difference = None
        run = dict(gain=gain, icp=icp, difference=difference, halves_low=last_run(harness.counts, 1),
                   halves_high=last_run(harness.counts, 2), trim_us=None if trim_s is None else trim_s * 1e6)
        runs.append(run)
        problems += harness.violations[:3]
        if trim_s is None:
            problems.append(f"no trim ended within {case['within'] * 1e6:.0f} us at gain x{gain}")
            continue
        try:
            rule = trim_code(harness.counts, constant)
        except ValueError as error:
            rule = str(error)
        if icp != wanted or rule != wanted:
            problems.append(f"ICP {icp} at gain x{gain}, the trim rule gives {rule}, not {wanted}")
        status = run["status"] = await harness.read_register(STATUS)
        if not status & SATURATED:
            problems.append(f"saturation bit clear after the trim to {icp} at gain x{gain}")
        if status & (GAIN_FAULT | ERROR) or (status >> 4) & 0xF != TRACKING:
            problems.append(f"status 0x{status:04x} after the trim at gain x{gain}")
        await harness.write_register(CONTROL, ENABLES | RESTART)
        again = run["restarted"] = await harness.read_register(STATUS)
        if again & SATURATED:
            problems.append(f"saturation bit still set after a restart at gain x{gain}")

    result = dict(runs=runs, passed=not problems)
    result["detail"] = "; ".join(problems) or "; ".join(
        [f"bit clear after lock in {runs[0]['lock_us']:.2f} us at ICP {runs[0]['icp']}"]
        + [f"gain x{run['gain']:g}, N5 - N3 = {run['difference']}, ICP {run['icp']} and bit set "
           f"{run['trim_us']:.2f} us after the release, cleared by a restart" for run in runs[1:]])
    return result


async def into_window(harness, state, index, fraction):
    """Run from the release into a count of the first calibration.

    state is the sequencer's state code, index counts that state's windows
    from zero (a verifying or gain count has two halves) and fraction is the
    part of the window to run into. Returns False when the window never started.
    """
    def started(h):
        return (h.outputs.get("GATE") == 1 and h.state() == state
                and sum(1 for item in h.counts if item["state"] == state) == index)

    if not await harness.run_until(RELEASE + LOCK_LIMIT, stop=started):
        return False
    cycles = HALF_WINDOWS[state] if state in HALF_WINDOWS else search_window(index)
    await harness.run_cycles(round(fraction * cycles))
    return True


UNDISTURBED = {}


def gain_difference(harness):
    """N5 - N3 of the last gain measurement, or None when it is incomplete."""
    try:
        return paired_total(last_run(harness.counts, 2)) - paired_total(last_run(harness.counts, 1))
    except ValueError:
        return None


async def undisturbed(dut, case):
    """ICP and lock time of the same case with a clean reference, run once a seed."""
    keys = ("params", "gain", "reference_hz", "seed", "lclk_parity", "oscillator_phase")
    key = tuple(case.get(name) for name in keys)
    if key not in UNDISTURBED:
        harness, lock_us = await acquire(dut, {name: case[name] for name in keys if name in case},
                                         case["reference_hz"])
        UNDISTURBED[key] = dict(icp=harness.outputs.get("ICP"), band=harness.outputs.get("BAND"),
                                lock_us=lock_us, difference=gain_difference(harness))
    return UNDISTURBED[key]


async def disturbed_case(dut, case):
    """One missing edge, a short gap or a stop of the reference inside one calibration window."""
    reference_hz = case["reference_hz"]
    clean = await undisturbed(dut, case)
    loop = new_loop(case, reference_hz)
    harness = Harness(dut, loop, lclk_parity=case.get("lclk_parity", 0), seed=case.get("seed", 1))
    await harness.start()
    harness.release_reset(RELEASE)
    if not await into_window(harness, case["state"], case["window"], case["fraction"]):
        return dict(passed=False, detail=f"the calibration never reached window {case['window']} "
                                         f"of state {case['state']}")
    start = loop.time
    length = 0.0
    if case["disturbance"] == "edge":
        start = drop_edge(loop, start)
    elif case["disturbance"] == "gap":
        start += 1e-9
        length = case["length"]
        loop.drop_reference(start, start + length)
    else:
        length = case["length"]
        loop.set_reference(None)
        await harness.run_until(start + length)
        loop.set_reference(reference_hz)
    limit = LOCK_LIMIT + length
    lock_us = await relock(harness, RELEASE, RELEASE + 1.5 * limit)
    result = judge(dut, harness, reference_hz, lock_us, timed=False)
    problems = result["problems"]
    if lock_us is not None and lock_us > limit * 1e6:
        problems.append(f"lock took {lock_us:.2f} us against {limit * 1e6:.2f} us")
    again = [item for item in repeated(harness) if item["stop"] > start]
    if not again:
        problems.append("no window was counted again")
    if searches(harness) != 1:
        problems.append(f"{searches(harness)} band searches")
    if case["disturbance"] == "edge" and result["icp"] != clean["icp"]:
        problems.append(f"ICP {result['icp']} against {clean['icp']} undisturbed")
    result.update(repeated=len(again), undisturbed=clean, passed=not problems,
                  difference=gain_difference(harness))
    what = {"edge": "one missing edge", "gap": f"{length * 1e9:.0f} ns gap",
            "stall": f"{length * 1e6:.2f} us stop"}[case["disturbance"]]
    lock_text = "no lock" if lock_us is None else f"locked in {lock_us:.2f} us"
    clean_text = "no lock" if clean["lock_us"] is None else f"{clean['lock_us']:.2f} us"
    result["detail"] = "; ".join(problems + [
        f"{what} {(start - RELEASE) * 1e6:.2f} us after the release; {len(again)} window counted again; "
        f"{lock_text} at band {result['band']}, ICP {result['icp']}, N5 - N3 = {result['difference']} "
        f"(undisturbed {clean_text}, ICP {clean['icp']}, N5 - N3 = {clean['difference']})"])
    return result


async def manual_release_case(dut, case):
    """Manual mode entered from the disabled state by one write, then EN_CP cleared and set again."""
    loop = new_loop(case, case["reference_hz"])
    harness = Harness(dut, loop, seed=case.get("seed", 1))
    await harness.start()
    harness.release_reset(RELEASE)
    await harness.run_until(RELEASE)
    await harness.run_cycles(8)
    await harness.write_register(CONTROL, 0)
    await harness.run_until(loop.time + case["off"])
    await harness.write_register(MANUAL_BAND, case["band"])
    await harness.write_register(MANUAL_ICP, case["icp"])
    problems = list(harness.violations[:3])
    waits = []
    for control in (MANUAL | ENABLES, MANUAL | (ENABLES & ~0x4), MANUAL | ENABLES):
        written = loop.time
        await harness.write_register(CONTROL, control)
        if not control & 0x4:
            await harness.run_until(loop.time + case["off"])
            continue
        await harness.run_until(written + 8e-6, stop=lambda h: h.outputs.get("FRC") == 0)
        rise = harness.first_rise("EN_CP", written)
        fall = harness.first_fall("FRC", written)
        if rise is None or fall is None:
            problems.append(f"EN_CP rose at {rise}, FRC fell at {fall}")
            continue
        waits.append(fall - rise)
        if fall - rise < PUMP_START:
            problems.append(f"FRC fell {(fall - rise) * 1e6:.2f} us after EN_CP rose")
        if harness.outputs.get("BAND") != case["band"] or harness.outputs.get("ICP") != case["icp"]:
            problems.append("the manual codes were not driven")
    problems += harness.violations[:3]
    result = dict(waits_us=[wait * 1e6 for wait in waits], passed=not problems and len(waits) == 2)
    result["detail"] = "; ".join(problems) or ("FRC fell " + " and ".join(f"{wait * 1e6:.2f}" for wait in waits)
                                               + " us after EN_CP rose")
    return result


async def relock_after_loss_case(dut, case):
    """Two slips close together with the band still right: relock on the same band."""
    slipped = await two_slips(dut, case, 1e-6)
    if slipped is None:
        return dict(passed=False, detail="no lock before the slips")
    harness, first, second, fall = slipped
    band = next(value for time, value in reversed(harness.traces["BAND"]) if time < first)
    problems = list(harness.violations[:3])
    relock_us = None
    if fall is None:
        problems.append("LOCK did not fall")
    else:
        relock_us = await relock(harness, fall, fall + 2 * RELOCK_LIMIT)
        if relock_us is None:
            problems.append("no relock")
        elif relock_us > RELOCK_LIMIT * 1e6:
            problems.append(f"relock took {relock_us:.2f} us")
        if searches(harness, fall):
            problems.append("the band was searched again")
    if harness.outputs.get("BAND") != band:
        problems.append(f"band {harness.outputs.get('BAND')} after the relock, {band} before")
    slips = await harness.read_register(SLIP_COUNT)
    if slips != 2:
        problems.append(f"slip count {slips}, not 2")
    if not await harness.read_register(STATUS) & LOSS:
        problems.append("loss-of-lock bit not set")
    result = summary(harness)
    result.update(relock_us=relock_us, slips=slips, passed=not problems)
    result["detail"] = "; ".join(problems) or (
        f"edges {case['spacing'] * 1e6:.2f} us apart left out; relocked {relock_us:.2f} us after LOCK fell, "
        f"band {band} kept, slip count 2")
    return result


CASES = dict(lock=lock_case, end_band=end_band_case, error=error_case, drift=drift_case,
             stopped=stopped_case, bin_change=bin_change_case,
             bin_change_search=bin_change_search_case,
             reference_gap_search=reference_gap_search_case, single_slip=single_slip_case,
             double_slip=double_slip_case, oscillator_off=oscillator_off_case,
             trim_saturated=trim_saturated_case, disturbed=disturbed_case,
             manual_release=manual_release_case, relock_after_loss=relock_after_loss_case,
             registers=lambda dut, case: register_case(dut))


@cocotb.test()
async def logic_cases(dut):
    settings = sim.settings()
    results = []
    for case in settings["cases"]:
        try:
            outcome = await CASES[case["kind"]](dut, case)
        except Exception as error:
            outcome = dict(passed=False, detail=f"{type(error).__name__}: {error}",
                           trace=traceback.format_exc())
        outcome["name"] = case["name"]
        results.append(outcome)
        sim.write_results(dict(cases=results))
        dut._log.info("%s: %s (%s)", case["name"], "pass" if outcome["passed"] else "FAIL",
                      outcome["detail"])
