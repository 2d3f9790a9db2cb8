"""Oscillator bench at one corner and temperature (signoff bench osc).

    python3 -m osc.bench [--corner ff_1v26_m40c] [--temp -40] [--workers 2]

Under signoff the corner, temperature, header and netlist come from its
variables and the run folder is $SIGNOFF_DIR.
"""

import argparse
import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from base import kit
from osc import deck, measure
from osc.measure import HIGH, LOW, MeasurementError
from osc.tank import Tank

TARGETS = (6.2e9, 6.4e9)
TUNING_LOW_HZ = 6.15e9
TUNING_HIGH_HZ = 6.45e9
MIDDLE = 0.6
GAIN_POINTS = (0.3, 0.45, 0.6, 0.75, 0.9)
JOIN = 63
ROUNDS = 6
EXTREMES = {-40.0: 125.0, 125.0: -40.0}
LOAD = ("iqdiv, its latch outputs loaded by 25 fF each (wire and div2 clock gates) and its "
        "CMOS outputs by 55 fF each (strobe path)")


def header_at(text, temp):
    """Header text with its .temp line set to temp."""
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    if count != 1:
        raise MeasurementError(f"the header has {count} .temp lines, expected one")
    return changed


def cpu_seconds():
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    return used


def measure_point(folder, stop):
    time, waves = measure.load_waves(folder / "waves.txt", deck.SIGNALS)
    start = stop - deck.WINDOW
    differential = waves["v(tp)"] - waves["v(tn)"]
    raw = measure.frequency(time, differential, start, stop)
    base_collector = max(
        measure.peak(time, waves[f"v({base})"] - waves[f"v({collector})"], start, stop, name="vbc")
        for base, collector in deck.BASES)

    # iqdiv must run at half the tank frequency for its load to be the real one
    tank_edges = measure.edges(time, differential, 0.0, name="tank")
    divider_edges = measure.edges(time, waves["v(ip)"] - waves["v(in)"], 0.0, name="iqdiv")
    ratio = (np.count_nonzero(divider_edges >= start) /
             max(1, np.count_nonzero(tank_edges >= start)))

    return dict(
        frequency=measure.trap_corrected(raw, measure.window_steps(time, start, stop)),
        simulated=raw,
        amplitude=measure.amplitude(time, differential, start, stop),
        tail=measure.least(time, waves[f"v({deck.TAIL_DRAIN})"], start, stop, name="tail"),
        vbc=base_collector,
        divides=bool(abs(ratio - 0.5) < 0.1),
        stop=stop,
    )


class Points:
    """Oscillator points by (temperature, code, vtune), simulated on demand."""

    def __init__(self, folder, header, netlist, cells, workers):
        self.folder = Path(folder)
        self.header_text = Path(header).read_text()
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cells = Path(cells)
        self.workers = workers
        self.results = {}
        self.retries = []
        self.first_step = []

    def header_for(self, temp, own_temp):
        if temp == own_temp:
            return self.header
        path = self.folder / f"header_{temp:g}c.spice"
        path.write_text(header_at(self.header_text, temp))
        return path

    def simulate(self, header, temp, code, vtune):
        name = f"t{temp:g}_b{code}_v{vtune:.3f}"
        folder = self.folder / "points" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.spiceinit_text())
        path = folder / "point.sp"
        print_step = None
        last = None
        for stop in (deck.STOP, 2 * deck.STOP):
            path.write_text(deck.point(header, self.netlist, self.cells, code, vtune, stop,
                                       print_step=print_step))
            try:
                kit.run(path, folder)
            except RuntimeError:
                log = (folder / "point.log").read_text(errors="replace")
                if print_step is not None or not deck.failed_at_first_point(log):
                    raise
                # one rerun only, and the new print step is kept for a longer run
                print_step = deck.RERUN_PRINT_STEP
                self.first_step.append(f"band {code} at {vtune:.3f} V and {temp:g} C")
                path.write_text(deck.point(header, self.netlist, self.cells, code, vtune, stop,
                                           print_step=print_step))
                try:
                    kit.run(path, folder)
                except RuntimeError as error:
                    raise RuntimeError(f"band {code} at {vtune:.3f} V and {temp:g} C failed again "
                                       f"with a {deck.ps(print_step)}s print step: {error}") from None
            try:
                return measure_point(folder, stop)
            except MeasurementError as error:
                last = error
                self.retries.append(f"{name} ({error})")
        raise MeasurementError(f"band {code} at {vtune:.3f} V and {temp:g} C: {last}")

    def run(self, temp, own_temp, wanted):
        header = self.header_for(temp, own_temp)
        wanted = [(code, round(vtune, 3)) for code, vtune in wanted]
        wanted = [point for point in dict.fromkeys(wanted) if (temp, *point) not in self.results]
        if not wanted:
            return
        with ThreadPoolExecutor(max(1, min(self.workers, len(wanted)))) as pool:
            found = list(pool.map(lambda point: self.simulate(header, temp, *point), wanted))
        for point, result in zip(wanted, found):
            self.results[(temp, *point)] = result

    def at(self, temp):
        return {(code, vtune): result for (t, code, vtune), result in self.results.items()
                if t == temp}

    def fit(self, temp, shape=None):
        return Tank([(code, vtune, result["frequency"])
                     for (code, vtune), result in self.at(temp).items()], shape=shape)

    def curve(self, temp, code):
        return {vtune: result["frequency"] for (c, vtune), result in self.at(temp).items()
                if c == code}

    def save(self, path):
        rows = [dict(temp=temp, band=code, vtune=vtune, **result)
                for (temp, code, vtune), result in sorted(self.results.items())]
        Path(path).write_text(json.dumps(rows, indent=1) + "\n")


def choose_bands(points, temp, centre):
    """Bands for the targets, refined until the fit and the measured points agree."""
    picks = {}
    for _ in range(ROUNDS):
        picks = {target: points.fit(temp).choose(target, centre) for target in TARGETS}
        measured = points.at(temp)
        if not any(vtune == MIDDLE for _, vtune in measured):
            # one point near the middle first, since the fit from the ends alone is a straight line
            wanted = [(picks[6.4e9], MIDDLE)]
        else:
            wanted = [(code, MIDDLE) for code in picks.values() if (code, MIDDLE) not in measured]
        if not wanted:
            wanted = [(code, v) for code in picks.values() for v in GAIN_POINTS]
            wanted = [point for point in wanted if point not in measured]
        if not wanted:
            return picks
        points.run(temp, temp, wanted)
    raise MeasurementError(f"the band choice did not settle in {ROUNDS} rounds ({picks})")


def drift(points, temp, other, picks, shape):
    """Tuning voltage at the other extreme for each band chosen here."""
    points.run(other, temp, [(code, MIDDLE) for code in picks.values()])
    guesses = {}
    for target, code in picks.items():
        vtune = points.fit(other, shape=shape).tuning_voltage(code, target, -1.0, 2.5)
        if vtune is None:
            raise MeasurementError(f"band {code} has no tuning voltage for {target / 1e9:.2f} GHz "
                                   f"at {other:g} C")
        guesses[target] = min(HIGH, max(LOW, vtune))
    points.run(other, temp, [(picks[target], vtune) for target, vtune in guesses.items()])
    fit = points.fit(other, shape=shape)
    return {target: fit.tuning_voltage(code, target, -1.0, 2.5) for target, code in picks.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("OSC_WORKERS", "1")))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    if args.corner:
        corner = dict(kit.CORNERS[args.corner], name=args.corner)
    else:
        corner = kit.corner_from_env()
    if args.temp is not None:
        corner["temp"] = args.temp
    temp = float(corner["temp"])
    vdd = float(corner["vdd"])
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or
                  kit.ROOT / "build" / "oscbench" / f"{corner['name']}_t{temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = kit.prepare(folder, corner)
    cells = kit.bench_cells(folder, netlist, deck.BENCH_CELLS)
    points = Points(folder, header, netlist, cells, args.workers)

    try:
        source = "signoff's netlist" if os.environ.get("SIGNOFF_NETLIST") else "the schematics"
        figures = run_bench(points, temp, vdd, source)
    except (MeasurementError, RuntimeError) as error:
        points.save(folder / "points.json")
        print(f"osc bench failed at {corner['name']}, {temp:g} C: {error}", file=sys.stderr)
        return 1
    points.save(folder / "points.json")

    for line in figures["notes"]:
        print("note: " + line)
    if points.retries:
        print("note: rerun at twice the length: " + "; ".join(points.retries))
    if points.first_step:
        print(f"note: rerun with a {deck.ps(deck.RERUN_PRINT_STEP)}s print step after stopping at "
              "the first time point: " + "; ".join(sorted(points.first_step)))
    print(f"note: {len(points.results)} oscillator points, {cpu_seconds():.0f} CPU s")
    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct", "tail_vds_v", "vbc_v", "gain_spread",
                 "drift_margin_mv"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


def run_bench(points, temp, vdd, source):
    centre = vdd / 2
    notes = [f"oscillator, coil, bias and filter at {temp:g} C from {source}, loaded by {LOAD}"]

    # bank ends and the msb join
    ends = [(0, HIGH), (127, LOW), (JOIN, LOW), (JOIN, HIGH), (JOIN + 1, HIGH)]
    points.run(temp, temp, ends)

    # bands in use
    picks = choose_bands(points, temp, centre)
    fit = points.fit(temp)
    in_use = sorted(set(picks.values()))

    here = points.at(temp)
    frequencies = {point: result["frequency"] for point, result in here.items()}
    low_point = min(frequencies, key=frequencies.get)
    high_point = max(frequencies, key=frequencies.get)
    f_low = frequencies[low_point]
    f_high = frequencies[high_point]
    step_low = (frequencies[(JOIN, LOW)] - frequencies[(127, LOW)]) / (127 - JOIN)
    step_high = (frequencies[(0, HIGH)] - frequencies[(JOIN, HIGH)]) / JOIN
    notes.append(f"lowest {f_low / 1e9:.4f} GHz (band {low_point[0]} at {low_point[1]:g} V), "
                 f"a margin of {(TUNING_LOW_HZ - f_low) / step_low:.1f} steps ({step_low / 1e6:.2f} MHz "
                 f"each) below 6.15 GHz")
    notes.append(f"highest {f_high / 1e9:.4f} GHz (band {high_point[0]} at {high_point[1]:g} V), "
                 f"a margin of {(f_high - TUNING_HIGH_HZ) / step_high:.1f} steps ({step_high / 1e6:.2f} MHz "
                 f"each) above 6.45 GHz")

    # the msb join only, because the sweep (osc.sweep) covers every other pair
    pairs = [(JOIN, JOIN + 1)]
    curves = {code: points.curve(temp, code) for code in (JOIN, JOIN + 1)}
    overlap, worst_pair = measure.least_overlap(curves, pairs)
    notes.append(f"overlap at the msb join {worst_pair[0]}/{worst_pair[1]}: {overlap:.0f}% of the step")

    bands = sorted({code for code, _ in here})
    notes.append("bands measured: " + ", ".join(
        f"{code} at " + "/".join(f"{v:g}" for v in sorted(v for c, v in here if c == code)) + " V"
        for code in bands))

    chosen = {}
    for target, code in sorted(picks.items()):
        chosen[target] = fit.tuning_voltage(code, target)
        notes.append(f"{target / 1e9:.1f} GHz: band {code} at {chosen[target]:.4f} V "
                     f"(VDD/2 = {centre:.3f} V)")

    use = [result for (code, _), result in here.items() if code in in_use]
    tail = min(result["tail"] for result in use)
    vbc = max(result["vbc"] for result in use)

    for target, code in sorted(picks.items()):
        spread, _, gains = measure.largest_gain_spread({code: points.curve(temp, code)}, GAIN_POINTS)
        notes.append(f"gain at band {code} ({target / 1e9:.1f} GHz) by 0.15 V segment from 0.3 V: "
                     + ", ".join(f"{g / 1e6:.0f}" for g in gains) + f" MHz/V, spread {spread:.3f}")
    spread, worst, _ = measure.largest_gain_spread(
        {code: points.curve(temp, code) for code in in_use}, GAIN_POINTS)
    notes.append(f"gain spread printed from band {worst}")

    for (code, vtune), result in sorted(here.items()):
        notes.append(f"band {code} at {vtune:.3f} V: {result['frequency'] / 1e9:.4f} GHz "
                     f"(simulated {result['simulated'] / 1e9:.4f}), differential peak "
                     f"{result['amplitude']:.3f} V, tail {result['tail']:.3f} V, "
                     f"vbc {result['vbc']:.3f} V" + ("" if result["divides"] else ", iqdiv not dividing"))

    figures = dict(f_low_ghz=f_low / 1e9, f_high_ghz=f_high / 1e9, overlap_pct=overlap,
                   tail_vds_v=tail, vbc_v=vbc, gain_spread=spread, notes=notes)

    other = EXTREMES.get(temp)
    if other is not None:
        moved = drift(points, temp, other, picks, fit)
        margins = []
        for target, vtune in sorted(moved.items()):
            margin = measure.drift_margin_mv(vtune)
            margins.append(margin)
            notes.append(f"drift: band {picks[target]} chosen here for {target / 1e9:.1f} GHz "
                         f"needs {vtune:.4f} V at {other:g} C ({margin:.0f} mV inside 0.3 to 0.9 V)")
        figures["drift_margin_mv"] = min(margins)
    return figures


if __name__ == "__main__":
    sys.exit(main())
