"""Whole loop at one corner in its two-run form, with the figures of each run.

The settling run has transistor refbuf, pfd, cp, lpf and bias around a
behavioural oscillator and divider chain fitted at the corner. The transistor
run is the whole transistor deck started in lock. Both start with VTUNE forced
to VDD/2 and the pump parked, as the sequencer leaves them, and release FRC. Run as signoff's bench
`loop` (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST), or by hand with
`python3 -m loop.run_loop` at the typical corner.
"""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from loop import decks, kit, measure
from loop.presets import PRESETS

TARGET_HZ = decks.REFERENCE_HZ * decks.RATIO
FIT_POINTS = (0.30, 0.45, 0.60, 0.75, 0.90)
FIT_STOP = 8e-9
FIT_WINDOW = 3e-9
SETTLING_ERROR = 200e-12
SETTLING_TIME = 800e-9
SETTLING_STEP = 50e-12
TRANSISTOR_ERROR = 20e-12
TRANSISTOR_CYCLES = 16
PROBE_UNTIL = 14e-9
STEP = 3e-12
WINDOW = 20
TRANSISTOR_WINDOW = 10


def load(path, names):
    if not path.exists():
        raise measure.MeasurementError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise measure.MeasurementError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    deck = folder / "deck.sp"
    deck.write_text(text)
    log = kit.run(deck, folder)
    return folder / "waves.txt", log


def fit_oscillator(folder, header, netlist, preset, vdd):
    """Frequency against VTUNE at the preset band, with the oscillator's real loads."""
    def one(vtune):
        text = decks.oscillator_fit(header, netlist, preset, vtune, FIT_STOP, STEP)
        waves, _ = simulate(folder / f"fit_{vtune:.2f}", text)
        time, wave = load(waves, ["v(tp)", "v(tn)"])
        edges = measure.edges(time, wave["v(tp)"] - wave["v(tn)"], 0.0, name="oscillator")
        return measure.frequency(edges, FIT_STOP - FIT_WINDOW, FIT_STOP)

    with ThreadPoolExecutor(len(FIT_POINTS)) as pool:
        frequencies = list(pool.map(one, FIT_POINTS))
    listed = ", ".join(f"{f / 1e9:.4f}" for f in frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError(f"the oscillator does not rise with VTUNE ({listed} GHz)")
    if not frequencies[0] <= TARGET_HZ <= frequencies[-1]:
        raise measure.MeasurementError(
            f"the preset band does not reach {TARGET_HZ / 1e9:.2f} GHz inside 0.3 to 0.9 V "
            f"({listed} GHz at {FIT_POINTS} V)")
    lock_voltage = float(np.interp(TARGET_HZ, frequencies, FIT_POINTS))
    return list(zip(FIT_POINTS, frequencies)), lock_voltage


def measure_refbuf_delay(folder, header, netlist, vdd):
    waves, _ = simulate(folder / "refbuf_delay", decks.refbuf_delay(header, netlist))
    time, wave = load(waves, ["v(ref)", "v(refck)"])
    inputs = measure.edges(time, wave["v(ref)"], vdd / 2, name="REF")
    outputs = measure.edges(time, wave["v(refck)"], vdd / 2, name="REFCK")
    if inputs.size < 2 or outputs.size < inputs.size:
        raise measure.MeasurementError("refbuf did not pass the reference edges")
    delays = outputs[:inputs.size] - inputs
    if np.any(delays <= 0) or np.any(delays > 1e-9):
        raise measure.MeasurementError(f"refbuf delays {delays} are out of range")
    # the source's delay counts from the start of its 50 ps ramp
    return float(delays.mean()) + decks.EDGE / 2


def transistor_figures(time, wave, vdd):
    half = vdd / 2
    ref_edges = measure.edges(time, wave["v(xcore.refck)"], half, name="REFCK")
    feedback_edges = measure.edges(time, wave["v(xcore.fdiv)"], half, name="FDIV")
    ref_edges = ref_edges[ref_edges > time[0] + 1e-9]
    errors = measure.pair_errors(ref_edges, feedback_edges, decks.PERIOD)
    oscillator_edges = measure.edges(time, wave["v(xcore.tp)"] - wave["v(xcore.tn)"], 0.0,
                                     name="TP-TN")
    if ref_edges.size < TRANSISTOR_WINDOW + 2:
        raise measure.MeasurementError(f"the transistor run has {ref_edges.size} reference edges")
    vtune = wave["v(xcore.vtune)"]
    first = ref_edges[0]
    before = np.mean(vtune[(time > first - 3e-9) & (time < first - 0.2e-9)])
    after = np.mean(vtune[(time > first + decks.PERIOD) & (time < first + 2 * decks.PERIOD)])
    return dict(
        errors=errors,
        ratio=measure.ratio(oscillator_edges, ref_edges, TRANSISTOR_WINDOW),
        correction=measure.correction_sign(errors[0], before, after),
        power=measure.mean_power(time, wave["i(vdd)"], vdd, ref_edges[-TRANSISTOR_WINDOW - 1],
                                 ref_edges[-1]),
        before=before,
        after=after,
    )


def settling_figures(time, wave, vdd, release):
    half = vdd / 2
    ref_edges = measure.edges(time, wave["v(refck)"], half, name="REFCK")
    feedback_edges = measure.edges(time, wave["v(fdiv)"], half, name="FDIV")
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges < time[-1] - decks.PERIOD / 2)]
    errors = measure.pair_errors(ref_edges, feedback_edges, decks.PERIOD)
    return dict(
        errors=errors,
        deviation=measure.settled_deviation(errors, WINDOW),
        offset=measure.static_offset(errors, WINDOW),
        vtune=float(np.mean(wave["v(vtune)"][time > ref_edges[-WINDOW - 1]])),
    )


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--time-ns", type=float,
                        help="only time the whole transistor deck for this long")
    parser.add_argument("--only", choices=["settling", "transistor"])
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES,
                        help="reference cycles of the transistor run after the pump is released")
    args = parser.parse_args(argv)

    corner = kit.corner_from_env()
    preset = PRESETS.get(corner["name"])
    if preset is None:
        print(f"loop: no preset codes for corner {corner['name']} yet", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "run" / f"loop_{corner['name']}"))
    header, netlist = kit.prepare(folder, corner)
    kit.bench_cells(Path(netlist).parent, netlist, decks.BENCH_CELLS)
    vdd = corner["vdd"]
    names = ["v(xcore.refck)", "v(xcore.fdiv)", "v(xcore.tp)", "v(xcore.tn)", "v(xcore.vtune)", "i(vdd)"]

    if args.time_ns:
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        simulate(folder / "timing", decks.transistor_loop(
            header, netlist, preset, vdd, preset["vtune"], args.time_ns * 1e-9 - 2 * decks.PERIOD, TRANSISTOR_ERROR,
            -2, STEP, names))
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - used
        print(f"note: {args.time_ns:g} ns of the whole transistor deck took {used:.1f} CPU s, "
              f"{used / args.time_ns:.2f} CPU s a simulated ns")
        return 0

    # oscillator fit at the corner
    fit, lock_voltage = fit_oscillator(folder, header, netlist, preset, vdd)
    slopes = [(f2 - f1) / (v2 - v1) for (v1, f1), (v2, f2) in zip(fit, fit[1:])]
    print(f"note: oscillator fit at band {preset['band']}: "
          + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in fit)
          + f"; lock voltage {lock_voltage:.4f} V; gain by segment "
          + ", ".join(f"{slope / 1e6:.0f}" for slope in slopes) + " MHz/V")

    buffer_delay = measure_refbuf_delay(folder, header, netlist, vdd)
    print(f"note: REF to REFCK delay {buffer_delay * 1e12:.1f} ps, taken off the REF source's delay")

    # both runs side by side, one thread each
    settling_names = ["v(refck)", "v(fdiv)", "v(vtune)"]
    settling_text, release = decks.settling_loop(
        header, netlist, preset, fit, vdd / 2, 10e-9, SETTLING_ERROR - buffer_delay,
        10e-9 + SETTLING_TIME, SETTLING_STEP, settling_names)
    transistor_text = decks.transistor_loop(
        header, netlist, preset, vdd, vdd / 2, PROBE_UNTIL, TRANSISTOR_ERROR - buffer_delay,
        args.cycles, STEP, names)
    jobs = {}
    if args.only != "transistor":
        jobs["settling"] = (folder / "settling", settling_text)
    if args.only != "settling":
        jobs["transistor"] = (folder / "transistor", transistor_text)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(simulate, path, text) for name, (path, text) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    if "settling" in results:
        time, wave = load(results["settling"][0], settling_names)
        settling = settling_figures(time, wave, vdd, release)
        np.savetxt(folder / "settling_errors.txt", settling["errors"])
        print(f"note: settling run (schematic pfd, cp, lpf, bias and refbuf, behavioural "
              f"oscillator and dividers fitted here): VTUNE preset {vdd / 2:.3f} V, initial error "
              f"{settling['errors'][0] * 1e12:.1f} ps, settled VTUNE {settling['vtune']:.4f} V")
        print(f"phase_error_ps = {settling['deviation'] * 1e12:.3f}")
        print(f"offset_ps = {settling['offset'] * 1e12:.3f}")

    if "transistor" in results:
        time, wave = load(results["transistor"][0], names)
        transistor = transistor_figures(time, wave, vdd)
        np.savetxt(folder / "transistor_errors.txt", transistor["errors"])
        print(f"note: transistor run (whole schematic deck started in lock, VTUNE forced to "
              f"{vdd / 2:.3f} V until released, fitted lock voltage {lock_voltage:.4f} V): edge errors "
              + " ".join(f"{e * 1e12:.1f}" for e in transistor["errors"])
              + f" ps; VTUNE {transistor['before']:.4f} V before, {transistor['after']:.4f} V after")
        print(f"ratio = {transistor['ratio']:.5f}")
        print(f"correction_sign = {transistor['correction']}")
        print(f"power_mw = {transistor['power'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
