"""Fit the loop model to block benches at one corner.

    python3 -m model.fit --corner tt_1v20_25c --write tests/cases/model_tt_1v20_25c.json

Under signoff the benches run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
in $SIGNOFF_DIR, and the corner comes from its variables.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from base import kit, measure
from model import benches, charge, params as parameter_sets
from model.params import PFD_KEYS
from model.oscillator import Oscillator, fit_tank
from osc import measure as oscillator_measure
from verif.measure import count_difference, pump_code, trim_constant

WORKERS = 2
RATIO = 32
TRIM_K = trim_constant()
BINS = (200e6, 193.75e6)
BAND_ENDS = (0, 63, 64, 127)
CURVE_POINTS = (0.25, 0.375, 0.5, 0.625, 0.75)
DRIFT_POINTS = (0.375, 0.625)
FIRST_HOLD = 3e-9
HOLD = 1.5e-9
# After a VTUNE step the slice gates settle through 20 kohm and the weakly
# inverted gate replicas with a tail of 10 to 20 ns, and 1.5 ns after a step
# the tank reads about 20% of that step short (band 41 at tt_1v20_25c, 0.45 to
# 0.6 V). A point started from its own operating point is within 0.6 MHz at
# 8 ns, high by about the same at every VTUNE, so curve points run alone. At
# 6 ns the 33 points of the three corners read within 0.42 MHz of their 8 ns
# values, under a fifth of the tank fit's own error (about 0.03%, 2 MHz), for
# a quarter less CPU time.
POINT_HOLD = 6e-9
MEASURE_WINDOW = 0.75e-9
TRACE_WINDOW = 2e-9
OSCILLATOR_STEP = 4e-12
FALLBACK_STEP = 3e-12
PUMP_CODES = (36,)
PUMP_SWEEP = (0.3, 0.9, 0.15)
PULSE_PERIOD = 5e-9
PULSE_SKIP = 1
# static offset near the ends of the control range: the filter starts at each VCP and FDIV slides
# by 10 ps a cycle through +/-25 ps, so VCP stays within about 20 mV of its start
OFFSET_VCP = (0.35, 0.85)
OFFSET_START_ERROR = -35e-12
OFFSET_ERROR_STEP = 10e-12
OFFSET_STOP = 37e-9
LAST_WINDOW = 256
FILTER_START = dict(r2=20e3, c2=24e-12, c1=0.77e-12, r3=2.5e3, c3=0.1e-12)


class FitError(RuntimeError):
    pass


class Runner:
    """ngspice runs of one fit, each in its own folder under the fit's folder."""

    def __init__(self, folder, header, netlist, log=None):
        self.log = log or (lambda text: None)
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        kit.bench_cells(self.folder, self.netlist, benches.BENCH_CELLS)
        self.cpu = {}

    def run(self, name, make):
        """Write the deck that make(header, netlist, folder) returns, run it, return its folder."""
        run_folder = self.folder / name
        # a run never reads what an earlier run left
        if run_folder.exists():
            shutil.rmtree(run_folder)
        run_folder.mkdir(parents=True)
        (run_folder / ".spiceinit").write_text(kit.spiceinit_text())
        deck = run_folder / "deck.sp"
        made = make(self.header, self.netlist, self.folder)
        deck.write_text(made[0] if isinstance(made, tuple) else made)
        if shutil.which("ngspice") is None:
            raise FitError("ngspice is not on PATH")
        log = run_folder / "deck.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise FitError(f"ngspice exited {process.returncode} on {deck}")
        for marker in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
            if marker in text:
                raise FitError(f"ngspice reported '{marker.strip()}' on {deck}")
        return run_folder, text, made

    def run_or_retry(self, name, make, fallback=None):
        """Run make, and on an aborted transient run fallback in its place when there is one."""
        try:
            return self.run(name, make)
        except FitError as error:
            if fallback is None or "aborted" not in str(error):
                raise
            self.log(f"{name}: {error}; run again with the fallback deck")
            return self.run(name + "_fallback", fallback)

    def many(self, jobs):
        with ThreadPoolExecutor(WORKERS) as pool:
            futures = [pool.submit(self.run_or_retry, *job) for job in jobs]
            return [future.result() for future in futures]


def columns(path, count):
    """The value columns of an ngspice wrdata file with count vectors."""
    path = Path(path)
    if not path.exists():
        raise FitError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or data.shape[0] < 1:
        raise FitError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def printed(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise FitError(f"ngspice printed no {name}")
    return float(match.group(1))


def wire_loads():
    """Estimated wire capacitance on VCP and VTUNE in pll_core."""
    text = (kit.ROOT / "spice" / "pll_core.sp").read_text()
    found = {}
    for net in ("vcp", "vtune"):
        match = re.search(rf"^cw_{net}\s+\S+\s+\S+\s+([0-9.]+)f", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise FitError(f"pll_core has no wire load cw_{net}")
        found[net] = float(match.group(1)) * 1e-15
    return found


# filter

def filter_response(frequency, values):
    s = 2j * np.pi * frequency
    admittance = (s * values["c1"] + 1 / (values["r2"] + 1 / (s * values["c2"]))
                  + 1 / (values["r3"] + 1 / (s * values["c3"])))
    transfer = 1 / (1 + s * values["r3"] * values["c3"])
    return admittance, transfer


def fit_filter(frequency, admittance, transfer):
    """Element values of lpf from its admittance and transfer, VTUNE unloaded."""
    keep = (frequency >= 1e4) & (frequency <= 1e9)
    frequency, admittance, transfer = frequency[keep], admittance[keep], transfer[keep]
    if frequency.size < 10:
        raise FitError("too few filter points")
    names = list(FILTER_START)

    def residual(logs):
        values = dict(zip(names, np.exp(logs)))
        model_admittance, model_transfer = filter_response(frequency, values)
        first = np.log(model_admittance / admittance)
        second = np.log(model_transfer / transfer)
        return np.concatenate([first.real, first.imag, second.real, second.imag])

    start = np.log([FILTER_START[name] for name in names])
    result = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    values = dict(zip(names, (float(v) for v in np.exp(result.x))))
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.05:
        raise FitError(f"the filter fit is off by up to {100 * worst:.1f}%")
    return values, worst


# pump

def read_pump(folders, codes):
    vcp = None
    up_rows, down_rows = [], []
    for folder, code in zip(folders, codes):
        sweep, (up, down) = columns(Path(folder) / "pump.txt", 2)
        if vcp is not None and not np.allclose(sweep, vcp):
            raise FitError("the pump sweeps differ in VCP")
        vcp = sweep
        if np.any(up <= 0) or np.any(down <= 0):
            raise FitError(f"the pump at code {code} gives no current somewhere in its sweep")
        up_rows.append([float(value) for value in up])
        down_rows.append([float(value) for value in down])
    return [float(value) for value in vcp], up_rows, down_rows


def read_force(folder):
    """Tap voltage and source resistance of the forced VCP at FSEL 00, 01, 10 and 11."""
    current, nodes = columns(Path(folder) / "force.txt", 3)
    if current.size != 2 or not current[1] > current[0]:
        raise FitError("the force sweep has the wrong points")
    voltage = [float(node.mean()) for node in nodes]
    resistance = [float((node[1] - node[0]) / (current[1] - current[0])) for node in nodes]
    if min(resistance) <= 0:
        raise FitError(f"force resistance {resistance} is not positive")
    # FSEL 11 forces the middle tap, as 00 does
    return dict(voltage=voltage + [voltage[0]], resistance=resistance + [resistance[0]])


# oscillator

def oscillator_job(name, settings, temp=None, first=FIRST_HOLD):
    """The oscillator run, with a finer-stepped one to fall back on.

    At 5 ps steps the transient aborted at -40 C (ff_1v26_m40c, and
    ss_1v14_125c taken to -40 C) where 4 ps ran, so a run that aborts at
    4 ps is repeated at 3 ps, the step of the project's other oscillator
    decks.
    """
    def make(step):
        return lambda header, netlist, folder: benches.oscillator_steps(
            header, netlist, folder, settings, first, HOLD, step, temp)
    return name, make(OSCILLATOR_STEP), make(FALLBACK_STEP)


def point_jobs(name, band, shares, vdd, temp=None):
    return [oscillator_job(f"{name}_{share * 1000:.0f}", [(band, share * vdd)], temp, POINT_HOLD)
            for share in shares]


def curve_points(runner, name, band, shares, vdd):
    """Frequency at each VTUNE share, every point its own run, and the middle run's delay."""
    results = runner.many(point_jobs(name, band, shares, vdd))
    frequencies, counts = [], []
    for folder, _, made in results:
        (frequency,), count = read_oscillator(folder, made, vdd)
        frequencies.append(frequency)
        counts.append(count)
    return frequencies, counts[len(counts) // 2]


def read_oscillator(folder, made, vdd):
    """Frequency at the end of each setting, and the delay from the tank to the 800 MHz output."""
    _, times, stop = made
    time, (plus, minus, quadrature, second, output) = columns(Path(folder) / "waves.txt", 5)
    tank = measure.edges(time, plus - minus, 0.0, name="tank")
    ends = list(times[1:]) + [stop]
    frequencies = []
    for end in ends:
        # trapezoidal steps slow the simulated tank by a known amount
        raw = measure.frequency(tank, end - MEASURE_WINDOW, end)
        steps = oscillator_measure.window_steps(time, end - MEASURE_WINDOW, end)
        frequencies.append(oscillator_measure.trap_corrected(raw, steps))

    # trace each 800 MHz edge of the last 2 ns back through the dividers
    window = time > stop - TRACE_WINDOW
    delays = []
    stages = []
    for wave in (quadrature, second):
        level = float(wave[window].mean())
        stages.append(np.sort(np.concatenate([measure.edges(time, wave, level),
                                              measure.edges(time, wave, level, rising=False)])))
    tank_all = np.sort(np.concatenate([tank, measure.edges(time, plus - minus, 0.0, rising=False)]))
    for edge in measure.edges(time, output, vdd / 2, name="TSPC output"):
        if edge < stop - TRACE_WINDOW:
            continue
        point = edge
        for crossings in (stages[1], stages[0], tank_all):
            earlier = crossings[crossings < point]
            if earlier.size == 0:
                raise FitError("a divider edge has no earlier edge to trace back to")
            point = earlier[-1]
        delays.append(edge - point)
    if not delays:
        raise FitError("the TSPC output has no edge in the last 2 ns")
    return frequencies, float(np.mean(delays))


def search_margin(reference_hz):
    """Half a count of the search's last window, at the oscillator."""
    return 0.5 * 8 * (reference_hz / 2) / LAST_WINDOW


def searched_bands(oscillator, vtune):
    return [oscillator.band_for(RATIO * reference, vtune, search_margin(reference)) for reference in BINS]


def rough_bands(points, inductance, vdd, vtune):
    """Bands that the search reaches in each bin, from the band ends alone."""
    tank = fit_tank(points, inductance, vdd / 2)
    # the band ends alone say nothing of the varactor, so it is taken as flat here
    tank["varactor"] = dict(vtune=[0.0, vdd], capacitance=[0.0, 0.0])
    sketch = dict(corner=dict(vdd=vdd), oscillator=dict(tank, bands={}))
    return searched_bands(Oscillator(sketch), vtune)


def trim_code(frequency_low, frequency_high, reference_hz):
    """ICP that the logic's trim rule gives from the two forced frequencies."""
    if frequency_high <= frequency_low:
        raise FitError("the oscillator gain is not positive")
    return pump_code(count_difference(frequency_low, frequency_high, reference_hz), TRIM_K)


# pfd and pump pulses, for the static offset

def read_pulse(folder, vdd, release):
    """Edge error, PFD timing, charge and VCP of each cycle after the skipped ones."""
    time, (ref, refck, fdiv, up, down, current, vcp) = columns(Path(folder) / "pulse.txt", 7)
    half = vdd / 2
    ref_edges = measure.edges(time, ref, half, name="REF")
    refck_edges = measure.edges(time, refck, half, name="REFCK")
    fdiv_edges = measure.edges(time, fdiv, half, name="FDIV")
    up_rise = measure.edges(time, up, half, name="UP")
    up_fall = measure.edges(time, up, half, rising=False, name="UP")
    down_rise = measure.edges(time, down, half, name="DN")
    down_fall = measure.edges(time, down, half, rising=False, name="DN")
    cycles = [k for k in range(refck_edges.size - 1) if refck_edges[k] > release][PULSE_SKIP:]
    if len(cycles) < 4:
        raise FitError(f"the pulse run has {len(cycles)} cycles after release")

    def after(edges, start, name):
        later = edges[(edges > start) & (edges < start + 2e-9)]
        if later.size == 0:
            raise FitError(f"no {name} edge after {start * 1e9:.3f} ns")
        return later[0]

    rows = []
    for k in cycles:
        start = refck_edges[k]
        feedback = fdiv_edges[np.argmin(np.abs(fdiv_edges - start))]
        first = min(start, feedback)
        rises = (after(up_rise, start, "UP rise"), after(down_rise, feedback, "DN rise"))
        falls = (after(up_fall, rises[0], "UP fall"), after(down_fall, rises[1], "DN fall"))
        window = (time >= first - 0.8e-9) & (time < first + PULSE_PERIOD - 0.8e-9)
        rows.append(dict(
            reference=start - after(ref_edges, start - 0.5e-9, "REF"),
            error=feedback - start,
            up_delay=rises[0] - start,
            down_delay=rises[1] - feedback,
            up_width=falls[0] - rises[0],
            down_width=falls[1] - rises[1],
            up_reset=falls[0] - max(rises),
            down_reset=falls[1] - max(rises),
            charge=np.trapezoid(current[window], time[window]),
            vcp=float(vcp[window].mean()),
        ))
    return rows


def read_table(folders, vdd, code):
    """The pump's charge table and the pfd timing from the table's two runs, negative errors first."""
    runs = []
    for folder in folders:
        time, values = columns(Path(folder) / "pulse.txt", 7)
        runs.append(charge.cycles(time, dict(zip(charge.WAVES, values)), vdd, charge.RELEASE))
    measured = charge.table(*runs)
    return dict(measured, code=code, timing=charge.timing(runs[0] + runs[1]))


def offset_job(code, vcp):
    def make(header, netlist, folder):
        return benches.pump_pulse(header, netlist, folder, code, OFFSET_START_ERROR, OFFSET_ERROR_STEP,
                                  OFFSET_STOP, vcp)
    return f"offset_{vcp * 1000:.0f}", make


def read_offset(folder, vdd, vcp):
    """Edge errors, charges and VCP of the cycles of one offset run, or the reason there are none.

    A run whose waveform cannot be read leaves its offset unmeasured, so
    bench model prints no offset figure rather than failing its other rows.
    """
    try:
        rows = read_pulse(folder, vdd, 0.0)
    except (FitError, ValueError) as error:
        return dict(vcp=vcp, error=str(error))
    return dict(vcp=vcp, errors=[row["error"] for row in rows], charges=[row["charge"] for row in rows],
                levels=[row["vcp"] for row in rows])


# the whole fit

def block_jobs(vdd):
    start, stop, step = PUMP_SWEEP
    jobs = [("filter", benches.filter_ac), ("divider", benches.divider_delay)]
    for code in PUMP_CODES:
        jobs.append((f"pump_{code}", lambda h, n, f, code=code: benches.pump_dc(h, n, f, code, start, stop, step)))
    jobs.append(("force", lambda h, n, f: benches.force_dc(h, n, f, PUMP_CODES[0])))
    return jobs


def read_blocks(results, vdd):
    """Filter, pump, force taps and div4 delays from the block runs."""
    folders = {folder.name: (folder, text) for folder, text, _ in results}
    frequency, (real_y, imag_y, real_h, imag_h) = columns(folders["filter"][0] / "filter_ac.txt", 4)
    values, filter_error = fit_filter(frequency, real_y + 1j * imag_y, real_h + 1j * imag_h)
    wires = wire_loads()
    values["c1"] += wires["vcp"]
    vcp_grid, up_rows, down_rows = read_pump([folders[f"pump_{code}"][0] for code in PUMP_CODES],
                                             PUMP_CODES)
    force = read_force(folders["force"][0])
    time, (clock, feedback, logic) = columns(folders["divider"][0] / "divider.txt", 3)
    clock_edges = measure.edges(time, clock, vdd / 2, name="div4 IN")
    feedback_edges = measure.edges(time, feedback, vdd / 2, name="FDIV")
    logic_edges = measure.edges(time, logic, vdd / 2, name="FDIVL")
    if feedback_edges.size < 1 or logic_edges.size < 1:
        raise FitError("div4 gave no output edge")
    last_clock = clock_edges[clock_edges < feedback_edges[0]][-1]
    divider = dict(feedback=float(feedback_edges[0] - last_clock),
                   logic=float(logic_edges[0] - last_clock))
    pump = dict(codes=list(PUMP_CODES), vcp=vcp_grid, up=up_rows, down=down_rows)
    return values, filter_error, wires, pump, force, divider


def fit_blocks(folder, header, netlist, corner, code, behavioural=False, reference_delay=None, log=print):
    """Filter, pump, force taps, PFD and the pump's charge table at one code, without the oscillator.

    The result is the part of a parameter set that does not depend on the
    band, for runs that bring their own oscillator curve; with behavioural
    the table runs take FDIV from the settling run's behavioural source,
    placed against REFCK by the refbuf's delay (reference_delay, from the
    start of REF's edge).
    """
    runner = Runner(folder, header, netlist)
    vdd = float(corner["vdd"])
    jobs = [job for job in block_jobs(vdd) if job[0] != "divider"]
    results = runner.many([*jobs, *charge.table_jobs(code, behavioural, reference_delay)])
    folders = {folder.name: folder for folder, _, _ in results}
    frequency, (real_y, imag_y, real_h, imag_h) = columns(folders["filter"] / "filter_ac.txt", 4)
    values, _ = fit_filter(frequency, real_y + 1j * imag_y, real_h + 1j * imag_h)
    wires = wire_loads()
    values["c1"] += wires["vcp"]
    values["load"] = wires["vtune"]
    vcp_grid, up_rows, down_rows = read_pump([folders[f"pump_{c}"] for c in PUMP_CODES], PUMP_CODES)
    pump = dict(codes=list(PUMP_CODES), vcp=vcp_grid, up=up_rows, down=down_rows)
    measured = read_table([folders["table_negative"], folders["table_positive"]], vdd, code)
    log(f"note: model blocks at {corner['name']}: {table_text(measured, pump, table_cpu(runner))}, "
        f"{sum(runner.cpu.values()):.1f} CPU s of ngspice")
    return dict(
        corner=dict(name=corner["name"], vdd=vdd, temp=float(corner["temp"])),
        ratio=RATIO,
        filter=values,
        force=read_force(folders["force"]),
        pump=pump_section(pump, measured),
        pfd={key: measured["timing"][key] for key in PFD_KEYS},
        delays=dict(reference=measured["timing"]["reference"]),
    )


def dc_current(pump, code, vcp):
    """Mean of the DC up and down currents at code and VCP, as the loop model takes them."""
    codes = np.asarray(pump["codes"], dtype=float)
    units = [float(np.interp(vcp, pump["vcp"], (np.asarray(up) + np.asarray(down)) / 2)) / c
             for up, down, c in zip(pump["up"], pump["down"], codes)]
    return code * float(np.interp(code, codes, units))


def table_text(measured, pump, cpu):
    timing = measured["timing"]
    table = charge.Table(measured)
    current = dc_current(pump, measured["code"], measured["vcp"])
    gain = table.gain()
    return (f"pfd and pump at code {measured['code']}: REF to REFCK {timing['reference'] * 1e12:.1f} ps, "
            f"UP after REFCK {timing['up_delay'] * 1e12:.1f} ps, DN after FDIV {timing['down_delay'] * 1e12:.1f} ps, "
            f"reset {timing['up_reset'] * 1e12:.1f} ps; charge per cycle "
            + ", ".join(f"{table.charge(e * charge.PS) * 1e15:+.1f}" for e in (-300, -100, 0, 100, 300))
            + f" fC at -300, -100, 0, +100 and +300 ps, so {gain * 1e6:.1f} uA about zero error against "
            f"{current * 1e6:.1f} uA DC ({gain / current:.3f}) at VCP {measured['vcp']:.3f} V; the table runs took "
            f"{cpu:.1f} CPU s of ngspice")


def table_cpu(runner):
    return runner.cpu["table_negative"] + runner.cpu["table_positive"]


def pump_section(pump, measured):
    return dict(pump, table=dict(code=measured["code"], vcp=measured["vcp"], error=measured["error"],
                                 charge=measured["charge"]))


def fit(folder, header, netlist, corner, log=print, drift=True):
    """Every block fit of the model at one corner; returns a parameter set.

    With drift, the 200 MHz band is also measured at the other temperature
    ends, for the bandwidth after a temperature drift.
    """
    runner = Runner(folder, header, netlist, log=lambda text: log(f"note: {text}"))
    vdd = float(corner["vdd"])
    temp = float(corner["temp"])

    # band ends, tank parts and block benches
    # the bank's off drains recharge through 50 kohm, so every band has a run of its own
    ends_jobs = [oscillator_job(f"oscillator_end{band}", [(band, vdd / 2)]) for band in BAND_ENDS]
    results = runner.many([*ends_jobs,
                           ("coil", benches.coil_ac),
                           ("varactor", lambda h, n, f: benches.varactor_ac(h, n, f, 64)),
                           *block_jobs(vdd)])
    count_ends = len(BAND_ENDS)
    ends = []
    for band, (end_folder, _, made) in zip(BAND_ENDS, results[:count_ends]):
        (frequency,), _ = read_oscillator(end_folder, made, vdd)
        ends.append((band, vdd / 2, frequency))
    (_, coil_log, _), (_, varactor_log, _) = results[count_ends:count_ends + 2]
    inductance = printed(coil_log, "inductance")
    values, filter_error, wires, pump, force, divider = read_blocks(results[count_ends + 2:], vdd)
    values["load"] = printed(varactor_log, "load") + wires["vtune"]
    log(f"note: filter r2 {values['r2'] / 1e3:.2f} kohm, c2 {values['c2'] * 1e12:.2f} pF, "
        f"c1 {values['c1'] * 1e12:.3f} pF, r3 {values['r3'] / 1e3:.2f} kohm, c3 {values['c3'] * 1e12:.3f} pF, "
        f"VTUNE load {values['load'] * 1e12:.3f} pF (wires included, fit within {100 * filter_error:.2f}%)")

    # the band that the search reaches in the 200 MHz bin, through the whole VTUNE range
    tap = force["voltage"][0]
    rough = rough_bands(ends, inductance, vdd, tap)[0]
    frequencies, count = curve_points(runner, f"oscillator_band{rough}", rough, CURVE_POINTS, vdd)
    curves = {str(rough): dict(vtune=[f * vdd for f in CURVE_POINTS], frequency=frequencies)}

    def tank_with(curves):
        points = ends + [(int(band), v, f) for band, curve in curves.items()
                         for v, f in zip(curve["vtune"], curve["frequency"])]
        tank = fit_tank(points, inductance, vdd / 2)
        return tank, Oscillator(dict(corner=dict(vdd=vdd), oscillator=dict(tank, bands=curves)))

    tank, chosen = tank_with(curves)
    searched = searched_bands(chosen, tap)
    main_band = searched[0]
    code = trim_code(chosen.frequency(main_band, 3 * vdd / 8), chosen.frequency(main_band, 5 * vdd / 8),
                     BINS[0])

    # the pump's charge table at the trim's code, and with drift the 200 MHz band at the other temperature ends;
    # a band that the logic's search reaches without a curve here is measured after its lock run,
    # because a prediction of the search to the band is not reliable
    drift_temps = [other for other in (-40.0, 125.0) if other != temp] if drift else []
    jobs = [*charge.table_jobs(code), *(offset_job(code, level) for level in OFFSET_VCP)]
    for other in drift_temps:
        jobs += point_jobs(f"oscillator_drift{int(other)}", main_band, DRIFT_POINTS, vdd, other)
    results = runner.many(jobs)
    measured = read_table([results[0][0], results[1][0]], vdd, code)
    offsets = [read_offset(run_folder, vdd, level) for level, (run_folder, _, _) in zip(OFFSET_VCP, results[2:])]
    first_drift = 2 + len(OFFSET_VCP)
    drifted = {}
    for index, other in enumerate(drift_temps):
        runs = results[first_drift + index * len(DRIFT_POINTS):first_drift + (index + 1) * len(DRIFT_POINTS)]
        frequencies = [read_oscillator(folder, made, vdd)[0][0] for folder, _, made in runs]
        drifted[str(int(other))] = dict(band=main_band, vtune=[f * vdd for f in DRIFT_POINTS],
                                        frequency=frequencies)
    tank, chosen = tank_with(curves)
    residual = tank.pop("residual_pct")
    oscillator = dict(tank, bands=curves)
    log(f"note: tank L {inductance * 1e9:.3f} nH, fixed {tank['fixed'] * 1e12:.3f} pF, bank step "
        f"{tank['step'] * 1e15:.3f} fF, MSB-join error {tank['msb_error'] * 1e15:.2f} fF, fit within "
        f"{residual:.3f}% of frequency; band ends at VDD/2 "
        + ", ".join(f"{band} {f / 1e9:.4f}" for band, _, f in ends) + " GHz; curves measured in bands "
        + ", ".join(curves) + "; the search should end on bands "
        + ", ".join(str(band) for band in searched_bands(chosen, tap)))
    log(f"note: {table_text(measured, pump, table_cpu(runner))}")
    log("note: CPU s of ngspice by run: " + ", ".join(f"{name} {cpu:.1f}" for name, cpu in runner.cpu.items()))

    result = dict(
        corner=dict(name=corner["name"], vdd=vdd, temp=temp),
        ratio=RATIO,
        filter=values,
        force=force,
        pump=pump_section(pump, measured),
        pfd={key: measured["timing"][key] for key in PFD_KEYS},
        offsets=offsets,
        delays=dict(reference=measured["timing"]["reference"], feedback=count + divider["feedback"],
                    logic=count + divider["logic"], count=count),
        oscillator=oscillator,
        drift=drifted,
        fit=dict(cpu_s=round(sum(runner.cpu.values()), 1), band=main_band, trim_code=code,
                 runs={name: round(cpu, 1) for name, cpu in runner.cpu.items()}),
    )
    return parameter_sets.check(result)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--write", help="parameter set to write")
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = kit.corner_from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "model" / f"fit_{corner['name']}"))
    header, netlist = kit.prepare(folder, corner)
    result = fit(folder, header, netlist, corner)
    if args.write:
        command = f"python3 -m model.fit --corner {corner['name']} --write {args.write}"
        result = dict(generator=command, **result)
        parameter_sets.save(result, args.write)
    print(f"note: fit took {result['fit']['cpu_s']:.1f} CPU s of ngspice")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        sys.exit(1)
