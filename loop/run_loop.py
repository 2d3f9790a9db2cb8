"""Whole loop at one corner in its two-run form, as signoff's bench `loop`.

Run by hand with `python3 -m loop.run_loop`; SIGNOFF_CORNER picks the corner.
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from base import decks, kit, measure
from base.decks import measure_refbuf_delay
from base.kit import cpu_seconds, simulate
from base.measure import fit_point, load
from base.presets import PRESETS
from model import compare, linear
from model import fit as model_fit
from verif.measure import count_difference, pump_code, trim_constant

TARGET_HZ = decks.REFERENCE_HZ * decks.RATIO
STEP = 5e-12
FIT_SHARES = (3 / 8, 1 / 2, 5 / 8)
FIT_STOP = 11e-9
FIT_WINDOW = 2e-9
FIT_WORKERS = 3
SETTLING_ERROR = 190e-12
# a first FDIV edge a quarter period past a whole period starts FDIV in the
# middle of its low half, rather than on an edge at the operating point
SETTLING_START = 11.25e-9
SETTLING_TIME = 600e-9
SETTLING_STEP = 20e-12
WINDOW = 20
TRANSISTOR_CYCLES = 10
# The first REF edge is aimed 3 ps early against the settling run's settled
# error, so that the correction's sign shows while the start stays near lock.
# The whole deck's own lock point lies 9 ps below the settling run's at
# tt_1v20_25c and 4 ps below at ff_1v26_m40c, but 3.6 ps above at
# ss_1v14_125c, where the transistor run's VCP sits 0.1 V higher (for the 5 ps
# tank) and the pump's static offset changes by about 22 ps/V; aimed 6 ps
# early, the ss run started 9.5 ps from that lock point and moved 16.7 ps in
# ten cycles. The first FDIV edge also leaves the dividers later than the
# settled ones at ss_1v14_125c (63.6 against 60.4 ps after a tank edge), and
# within 0.3 ps of them at tt_1v20_25c.
STEP_ERROR = -3e-12
QUIET_START = 1.2e-9
QUIET_STOP = 0.3e-9
FILTER_NODES = ["v(xcore.vcp)", "v(xcore.xlpf.nz)", "v(xcore.vtune)"]
FILTER_CAPACITANCES = [linear.FILTER["c1"] + 10e-15, linear.FILTER["c2"],
                       linear.FILTER["c3"] + linear.VARACTOR_LOAD + 20e-15]
START_DRIFT = 20e-3

SETTLING_NAMES = ["v(refck)", "v(fdiv)", "v(vtune)"]
TRANSISTOR_NAMES = ["v(xcore.refck)", "v(xcore.fdiv)", "v(xcore.f800)", "v(xcore.tp)",
                    "v(xcore.tn)", "v(xcore.vtune)", "v(xcore.vcp)", "v(xcore.xlpf.nz)", "i(vdd)"]


def fit_oscillator(folder, header, netlist, band, vdd, shares=FIT_SHARES, workers=FIT_WORKERS):
    """Frequency against VTUNE at one band, with the oscillator's real loads."""
    def one(share):
        text = decks.oscillator_fit(header, netlist, band, share * vdd, FIT_STOP, STEP)
        waves, _ = simulate(folder / f"fit_{band}_{share * 8:.0f}", text)
        time, wave = load(waves, ["v(tp)", "v(tn)", "v(vtune)"])
        return fit_point(time, wave, FIT_STOP, FIT_WINDOW)

    with ThreadPoolExecutor(min(workers, len(shares))) as pool:
        points = list(pool.map(one, shares))
    return points


def curve(points, key):
    voltages = np.array([point["vtune"] for point in points])
    frequencies = np.array([point[key] for point in points])
    listed = ", ".join(f"{f / 1e9:.4f}" for f in frequencies)
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise measure.MeasurementError(f"the oscillator does not rise with VTUNE ({listed} GHz)")
    return voltages, frequencies


def lock_voltage(points, key):
    """VTUNE of 6.4 GHz on the parabola through the fit's three points.

    The varactor's gain falls along the fit, and a straight segment would put
    the lock voltage several mV off near the ends.
    """
    voltages, frequencies = curve(points, key)
    if not frequencies[0] <= TARGET_HZ <= frequencies[-1]:
        raise measure.MeasurementError(
            f"the preset band does not reach {TARGET_HZ / 1e9:.2f} GHz between "
            f"{voltages[0]:.3f} and {voltages[-1]:.3f} V ({', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz)")
    if len(points) != 3:
        raise measure.MeasurementError(f"the fit has {len(points)} points, expected 3")
    a, b, c = np.polyfit(voltages - voltages[1], frequencies - TARGET_HZ, 2)
    roots = np.roots([a, b, c]) if a != 0 else np.array([-c / b])
    inside = [root.real + voltages[1] for root in np.atleast_1d(roots)
              if abs(root.imag) < 1e-12 and voltages[0] <= root.real + voltages[1] <= voltages[-1]]
    if len(inside) != 1:
        raise measure.MeasurementError(f"the fit's parabola crosses {TARGET_HZ / 1e9:.2f} GHz "
                                       f"{len(inside)} times between its ends")
    return float(inside[0])


def trim_code(points, constant=None):
    """N5 - N3 and the ICP that the logic's trim rule gives from the fit at 3VDD/8 and 5VDD/8."""
    counts = count_difference(points[0]["circuit"], points[-1]["circuit"], decks.REFERENCE_HZ)
    return counts, pump_code(counts, constant)


def settling_figures(time, wave, vdd, release):
    half = vdd / 2
    ref_edges = measure.edges(time, wave["v(refck)"], half, name="REFCK")
    feedback_edges = measure.edges(time, wave["v(fdiv)"], half, name="FDIV")
    ref_edges = ref_edges[(ref_edges > release) & (ref_edges < time[-1] - decks.PERIOD / 2)]
    errors = measure.pair_errors(ref_edges, feedback_edges, decks.PERIOD)
    return dict(
        reference_edges=ref_edges,
        errors=errors,
        deviation=measure.settled_deviation(errors, WINDOW),
        offset=measure.static_offset(errors, WINDOW),
        mean=measure.settled_mean(errors, WINDOW),
        vtune=float(np.mean(wave["v(vtune)"][time > ref_edges[-WINDOW - 1]])),
    )


def quiet_window(reference_edge):
    """The part of a cycle ahead of a reference edge, once VTUNE has followed the last pulse."""
    return reference_edge - QUIET_START, reference_edge - QUIET_STOP


def transistor_figures(time, wave, vdd, cycles=TRANSISTOR_CYCLES):
    """Figures of the counted cycles of the transistor run."""
    half = vdd / 2
    ref_edges = measure.edges(time, wave["v(xcore.refck)"], half, name="REFCK")
    feedback_edges = measure.edges(time, wave["v(xcore.fdiv)"], half, name="FDIV")
    oscillator_edges = measure.edges(time, wave["v(xcore.tp)"] - wave["v(xcore.tn)"], 0.0,
                                     name="TP-TN")
    if ref_edges.size != cycles + 1:
        raise measure.MeasurementError(f"the transistor run has {ref_edges.size} reference edges, "
                                       f"expected {cycles + 1}")
    if np.any(np.abs(np.diff(ref_edges) - decks.PERIOD) > 2e-12):
        raise measure.MeasurementError("the reference edges are not one period apart")
    errors = measure.pair_errors(ref_edges, feedback_edges, decks.PERIOD)

    # the first event follows the oscillator's start and is left out of the line
    charges = measure.filter_charges(time, [wave[name] for name in FILTER_NODES], FILTER_CAPACITANCES,
                                     oscillator_edges, ref_edges, QUIET_START, QUIET_STOP)
    slope, lock_offset = measure.charge_line(errors[1:-1], charges[1:])

    vtune = wave["v(xcore.vtune)"]
    before = measure.cycle_means(time, vtune, oscillator_edges, *quiet_window(ref_edges[0]))
    after = measure.cycle_means(time, vtune, oscillator_edges, *quiet_window(ref_edges[1]))
    start, stop = quiet_window(ref_edges[0])
    inside = (time > start) & (time < stop)
    return dict(
        errors=errors,
        charges=charges,
        move=float(errors[-1] - errors[0]),
        slope=slope,
        lock_offset=lock_offset,
        applied=float(errors[0] - lock_offset),
        ratio=measure.ratio(oscillator_edges, ref_edges, cycles),
        # the fit has checked that the oscillator speeds up with VTUNE, so a
        # filter that gains charge for a late FDIV edge cancels the error
        correction=1 if slope > 0 else -1,
        before=float(np.mean(before)),
        after=float(np.mean(after)),
        residual=float(np.mean(wave["v(xcore.vcp)"][inside] - wave["v(xcore.xlpf.nz)"][inside])),
        power=measure.mean_power(time, wave["i(vdd)"], vdd, ref_edges[0], ref_edges[-1]),
    )


def start_record(log):
    """Numbers that the transistor deck's control script echoed at its start."""
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["start:"]:
            values = dict(zip(words[1::2], words[2::2]))
            try:
                return {key: float(value) for key, value in values.items()}
            except ValueError as error:
                raise measure.MeasurementError(f"garbled start line '{line}'") from error
    raise measure.MeasurementError("the transistor run printed no start line")


def check_start(record, lock):
    """The first pass must have left the filter alone and found its edge after the start."""
    wanted = ["divider_first", "vcp_end", "vtune_end", "start_level", "first_edge", "finish"]
    missing = [key for key in wanted if key not in record]
    if missing:
        raise measure.MeasurementError(f"the start line lacks {missing}")
    if not 0.5e-9 < record["divider_first"] < 3 * decks.PERIOD:
        raise measure.MeasurementError(f"first FDIV edge at {record['divider_first'] * 1e9:.3f} ns")
    if abs(record["vcp_end"] - lock) > START_DRIFT:
        raise measure.MeasurementError(
            f"VCP moved from {lock:.4f} to {record['vcp_end']:.4f} V before the first edge, "
            "so the pump was not idle")


def settling_run(folder, header, netlist, preset, points, vdd, buffer_delay):
    voltages, frequencies = curve(points, "circuit")
    fit = list(zip(voltages, frequencies))
    # at ss_1v14_125c the operating point needs the filter's start and gmin stepping alone
    text, release = decks.settling_loop(
        header, netlist, preset, fit, vdd / 2, SETTLING_START, SETTLING_ERROR - buffer_delay,
        SETTLING_START + SETTLING_TIME, SETTLING_STEP, SETTLING_NAMES, filter_start=vdd / 2,
        noopiter=True)
    waves, _ = simulate(folder / "settling", text)
    time, wave = load(waves, SETTLING_NAMES)
    settling = settling_figures(time, wave, vdd, release)
    record = dict(release=release, vtune_start=vdd / 2, applied_error=SETTLING_ERROR, fit=fit,
                  band=preset["band"], icp=preset["icp"],
                  reference_edges=settling["reference_edges"].tolist(),
                  errors=settling["errors"].tolist(), offset=settling["mean"])
    (folder / "settling.json").write_text(json.dumps(record, indent=1))
    settling["record"] = record
    return settling


def transistor_run(folder, header, netlist, preset, lock, offset, vdd, buffer_delay, cycles):
    text = decks.transistor_loop(header, netlist, preset, vdd, lock, offset + STEP_ERROR,
                                 buffer_delay, cycles, STEP, TRANSISTOR_NAMES)
    waves, log = simulate(folder / "transistor", text)
    record = start_record(log)
    check_start(record, lock)
    time, wave = load(waves, TRANSISTOR_NAMES)
    figures = transistor_figures(time, wave, vdd, cycles)
    figures["start"] = record
    figures["simulated_ns"] = (time[-1] - time[0]) * 1e9
    return figures


def model_comparison(folder, header, netlist, corner, preset, points, vdd, buffer_delay, settling):
    """The model started as the settling run starts, cycle by cycle against it."""
    blocks = model_fit.fit_blocks(folder / "model", header, netlist, corner, preset["icp"],
                                  behavioural=True, reference_delay=buffer_delay)
    voltages, frequencies = curve(points, "circuit")
    params = compare.comparison_params(blocks, preset["band"], list(zip(voltages, frequencies)),
                                       linear.VARACTOR_LOAD)

    # the first REFCK edge comes SETTLING_ERROR after the first FDIV edge, and FRC
    # falls a fixed time after that edge
    release_after = settling["record"]["release"] - (SETTLING_START + SETTLING_ERROR)
    error_pct, model = compare.model_error_pct(
        params, preset["band"], preset["icp"], vdd / 2, -SETTLING_ERROR, release_after,
        settling["errors"])
    return dict(params=params, error_pct=error_pct, model=model,
                offset=measure.settled_mean(model, WINDOW))


def survey(corner, bands):
    """Band whose 6.4 GHz lies nearest VDD/2, and the trim rule's pump code at it."""
    folder = kit.ROOT / "build" / "corners" / f"survey_{corner['name']}"
    header, netlist = kit.prepare(folder, corner)
    kit.bench_cells(Path(netlist).parent, netlist, decks.BENCH_CELLS)
    vdd = corner["vdd"]
    with ThreadPoolExecutor(FIT_WORKERS) as pool:
        middles = dict(zip(bands, pool.map(
            lambda band: fit_oscillator(folder, header, netlist, band, vdd, (1 / 2,))[0], bands)))
    for band, point in sorted(middles.items()):
        print(f"band {band}: {point['circuit'] / 1e9:.4f} GHz at {point['vtune']:.4f} V")
    band = min(middles, key=lambda code: abs(middles[code]["circuit"] - TARGET_HZ))
    points = fit_oscillator(folder, header, netlist, band, vdd)
    counts, code = trim_code(points)
    print(f"band {band} fit: " + ", ".join(f"{p['vtune']:.4f} V {p['circuit'] / 1e9:.4f} GHz" for p in points)
          + f"; 6.4 GHz at {lock_voltage(points, 'circuit'):.4f} V; N5 - N3 = {counts} counts, "
          f"ICP code {code}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=["settling", "transistor"],
                        help="one run; transistor takes the fit and offset of an earlier run "
                             "in the same folder")
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES,
                        help="counted reference cycles of the transistor run")
    parser.add_argument("--survey", type=int, nargs="+", metavar="BAND",
                        help="only fit these bands at VDD/2 and give the preset codes they imply")
    parser.add_argument("--fit-workers", type=int, default=FIT_WORKERS,
                        help="oscillator fits run side by side")
    args = parser.parse_args(argv)

    corner = kit.corner_from_env()
    if args.survey:
        return survey(corner, args.survey)
    preset = PRESETS.get(corner["name"])
    if preset is None:
        print(f"loop: no preset codes for corner {corner['name']} yet", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "corners" / f"loop_{corner['name']}"))
    header, netlist = kit.prepare(folder, corner)
    kit.bench_cells(Path(netlist).parent, netlist, decks.BENCH_CELLS)
    vdd = corner["vdd"]
    costs = {}
    mark = cpu_seconds()

    comparison = None
    if args.only == "transistor":
        earlier = json.loads((folder / "start.json").read_text())
        points, buffer_delay, offset = earlier["points"], earlier["buffer_delay"], earlier["offset"]
    else:
        points = fit_oscillator(folder, header, netlist, preset["band"], vdd, workers=args.fit_workers)
        buffer_delay = measure_refbuf_delay(folder, header, netlist, vdd)
        costs["fits and refbuf"] = cpu_seconds() - mark
    lock = lock_voltage(points, "simulated")
    counts, code = trim_code(points)
    print(f"note: oscillator fit at band {preset['band']} (schematic oscillator, {kit.divider_view()}, real loads, "
          f"{STEP * 1e12:.0f} ps steps): "
          + ", ".join(f"{p['vtune']:.4f} V {p['circuit'] / 1e9:.4f} GHz" for p in points)
          + f"; lock voltage {lock_voltage(points, 'circuit'):.4f} V in the circuit, {lock:.4f} V in the "
          f"transistor run, whose steps make the tank {(1 - points[1]['simulated'] / points[1]['circuit']) * 100:.2f}% slow")
    print(f"note: trim rule from the fit: N5 - N3 = {counts} counts, ICP code {code} with "
          f"K = {trim_constant()} (preset {preset['icp']})")
    print(f"note: REF to REFCK delay {buffer_delay * 1e12:.1f} ps, taken off the REF source's delay")

    if args.only != "transistor":
        mark = cpu_seconds()
        settling = settling_run(folder, header, netlist, preset, points, vdd, buffer_delay)
        costs["settling"] = cpu_seconds() - mark
        offset = settling["mean"]
        print(f"note: settling run (schematic pfd, cp, lpf, bias and refbuf, behavioural oscillator "
              f"and dividers fitted here, {SETTLING_TIME * 1e9:.0f} ns): VTUNE preset {vdd / 2:.3f} V, "
              f"first error {settling['errors'][0] * 1e12:.1f} ps, settled error {offset * 1e12:.2f} ps, "
              f"settled VTUNE {settling['vtune']:.4f} V")
        print(f"phase_error_ps = {settling['deviation'] * 1e12:.3f}")
        print(f"offset_ps = {settling['offset'] * 1e12:.3f}")
        (folder / "start.json").write_text(json.dumps(dict(points=points, buffer_delay=buffer_delay,
                                                           offset=offset), indent=1))

        mark = cpu_seconds()
        comparison = model_comparison(folder, header, netlist, corner, preset, points, vdd,
                                      buffer_delay, settling)
        costs["model"] = cpu_seconds() - mark
        print(f"note: model against the settling run (block fits at code {preset['icp']} here, "
              f"the run's own oscillator points): first errors "
              + " ".join(f"{e * 1e12:.1f}" for e in comparison["model"][:6]) + " ps against "
              + " ".join(f"{e * 1e12:.1f}" for e in settling["errors"][:6]) + " ps")
        print(f"model_error_pct = {comparison['error_pct']:.3f}")

    if args.only != "settling":
        mark = cpu_seconds()
        transistor = transistor_run(folder, header, netlist, preset, lock, offset, vdd,
                                    buffer_delay, args.cycles)
        costs["transistor"] = cpu_seconds() - mark
        start = transistor["start"]
        np.savetxt(folder / "transistor_errors.txt", transistor["errors"])
        print(f"note: transistor run (whole transistor deck, {kit.divider_view()}, started in lock, FRC low, VTUNE, VCP and "
              f"C2 at {lock:.4f} V, VTUNE and VCP {(lock - start['start_level']) * 1e3:.2f} mV lower for "
              f"the oscillator's start, {transistor['simulated_ns']:.1f} ns): first FDIV edge at "
              f"{start['divider_first'] * 1e9:.3f} ns, VCP {(transistor['residual']) * 1e3:.2f} mV "
              f"from the C2 node before the first REF edge")
        print(f"note: transistor run: edge errors over the {args.cycles} counted cycles "
              + " ".join(f"{e * 1e12:.1f}" for e in transistor["errors"])
              + f" ps, aimed at the settling run's {offset * 1e12:.1f} ps {STEP_ERROR * 1e12:+.0f} ps; "
              f"move of the edge error {transistor['move'] * 1e12:.2f} ps")
        print(f"note: transistor run: filter charge of events 2 to {args.cycles} "
              + " ".join(f"{q * 1e15:.2f}" for q in transistor["charges"][1:])
              + f" fC, {transistor['slope'] * 1e3:.3f} fC a ps of edge error, zero at "
              f"{transistor['lock_offset'] * 1e12:.1f} ps, so the first edge was "
              f"{transistor['applied'] * 1e12:+.1f} ps from this deck's lock point")
        if comparison is not None:
            # the model has its own lock offset, so it starts as far from it as the run did from its own
            first = comparison["offset"] + transistor["applied"]
            move, _ = compare.predicted_move(comparison["params"], preset["band"], preset["icp"],
                                             lock_voltage(points, "circuit"), first, None,
                                             cycles=args.cycles)
            print(f"note: the model, started in lock at {lock_voltage(points, 'circuit'):.4f} V and "
                  f"{transistor['applied'] * 1e12:+.1f} ps from its own lock offset of "
                  f"{comparison['offset'] * 1e12:.1f} ps, moves the edge error by {move * 1e12:.2f} ps "
                  f"over the {args.cycles} cycles (the transistor run: {transistor['move'] * 1e12:.2f} ps)")
        print(f"note: transistor run: VTUNE {transistor['before']:.5f} V before the first edge, "
              f"{transistor['after']:.5f} V a cycle later")
        print(f"ratio = {transistor['ratio']:.5f}")
        print(f"correction_sign = {transistor['correction']}")
        print(f"power_mw = {transistor['power'] * 1e3:.3f}")

    print("note: cpu time of this bench " + ", ".join(f"{name} {seconds / 60:.1f} min"
                                                     for name, seconds in costs.items())
          + f", {sum(costs.values()) / 60:.1f} min in all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
