"""I/Q spacing and duty of iqdiv clocked by the transistor oscillator (signoff bench iq).

    python3 -m iq.bench [--corner ss_1v14_125c] [--bin low] [--cycles 8]

Under signoff the corner, seed, header and netlist come from its variables
and the run folder is $SIGNOFF_DIR. Prints iq.phase_deg, the spacing of
adjacent output phases furthest from 90 degrees, and iq.duty_pct, the duty
cycle furthest from 50%.
"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from iq import deck, measure
from iq.measure import MeasurementError
from base import kit
from base.measure import trap_corrected
from base.presets import PRESETS

# band and VTUNE of 6.2 GHz, from the oscillator bench's band choice at 25 C with
# the iqdiv schematic; the extracted divider puts it at 6.17 to 6.20 GHz
LOW_BIN = {"tt_1v20_25c": dict(band=70, vtune=0.6167)}

TARGETS = {"high": 6.4e9, "low": 6.2e9}
REFERENCES = {"high": 200e6, "low": 193.75e6}

# 6 ps steps move the figures by under 0.01 degree against 2 ps; the tank runs
# about 0.5% slow with them, which the printed frequency takes out
STEP = 6e-12

# The buffers' coupling capacitors reach their running bias with a time
# constant near 1 ns. The worst figures of 30 mismatch samples, as distances
# from 90 degrees and 50%, are within 0.12 degree and 0.05% at 4 ns of those at
# 4.75 ns at tt and ff, and at ss (band 2) within 1.2 degrees and 0.5% at 6 ns
# of those at 10 ns.
SETTLE = {"tt_1v20_25c": 4e-9, "ss_1v14_125c": 6e-9, "ff_1v26_m40c": 4e-9}
CYCLES = 4
TANK_START = 0.02
FREQUENCY_TOLERANCE = 0.01


def cpu_seconds():
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    return used


def settle_time(corner, table=SETTLE):
    return table.get(corner, max(table.values()))


def window(frequency, cycles, settle):
    """Start and stop of the measurement, a whole number of output cycles after settle."""
    if cycles < 2:
        raise ValueError("at least two output cycles are needed")
    return settle, settle + cycles * 2 / frequency


def nominal_header(text):
    """The header without its mismatch sections and seed."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".option seed"):
            continue
        if line.lower().startswith(".lib"):
            line = line.replace("_mismatch", "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def first_guess(folder, header, netlist, cells, band, vtune):
    """Node voltages of the deck's operating point without mismatch.

    With mismatch, gmin stepping fails on this deck for some seeds, while
    newton iterations started from the point without mismatch converge.
    """
    folder = Path(folder)
    path = folder / "nominal_header.spice"
    path.write_text(nominal_header(Path(header).read_text()))
    deck_path = folder / "iq_op.sp"
    deck_path.write_text(deck.oscillator(path, netlist, cells, band, vtune, None, STEP, 0, TANK_START))
    kit.run(deck_path, folder)
    return measure.node_voltages(folder / "op.txt")


def simulate(folder, text, vdd, start, stop):
    """Run one deck in folder and measure its outputs between start and stop."""
    folder = Path(folder)
    path = folder / "iq.sp"
    path.write_text(text)
    kit.run(path, folder)
    time, waves = measure.load(folder / "waves.txt", deck.SIGNALS)
    result = measure.quadrature(time, waves, vdd, start, stop)
    inside = (time >= start) & (time <= stop)
    result["steps"] = np.diff(time[inside])
    return result


def report(result, notes):
    """Print notes and the two figures; no '=' may appear but in a figure line."""
    for line in notes:
        print("note: " + line.replace("=", " "))
    spacing = ", ".join(f"{name} {value:.3f}" for name, value in result["spacing"].items())
    duty = ", ".join(f"{name} {value:.3f}" for name, value in result["duty"].items())
    print(f"note: spacing in degrees: {spacing}")
    print(f"note: duty cycle in percent: {duty}")
    print(f"phase_deg = {result['worst_spacing'][1]:.4f}")
    print(f"duty_pct = {result['worst_duty'][1]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--bin", choices=sorted(TARGETS), default="high")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--settle", type=float, help="ns before the window")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    if args.corner:
        corner = dict(kit.CORNERS[args.corner], name=args.corner)
    else:
        corner = kit.corner_from_env()
    name = corner["name"]
    vdd = float(corner["vdd"])
    if args.bin == "high":
        if name not in PRESETS:
            print(f"iq bench failed: no preset band for corner {name}", file=sys.stderr)
            return 1
        band, vtune = PRESETS[name]["band"], PRESETS[name]["vtune"]
    else:
        if name not in LOW_BIN:
            print(f"iq bench failed: no 6.2 GHz band is recorded for corner {name}", file=sys.stderr)
            return 1
        band, vtune = LOW_BIN[name]["band"], LOW_BIN[name]["vtune"]
    target = TARGETS[args.bin]

    seed = os.environ.get("SIGNOFF_SEED")
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or
                  kit.ROOT / "build" / "iq" / f"iq_{name}_{args.bin}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = kit.prepare(folder, corner)
    cells = kit.bench_cells(folder, netlist, deck.BENCH_CELLS)
    settle = args.settle * 1e-9 if args.settle is not None else settle_time(name)
    start, stop = window(target, args.cycles, settle)

    try:
        text = deck.oscillator(header, netlist, cells, band, vtune, stop, STEP, start - 2 / target, TANK_START)
        try:
            result = simulate(folder, text, vdd, start, stop)
        except RuntimeError as error:
            # some mismatch draws leave gmin stepping without a path: start again
            # from the operating point without mismatch
            if "_mismatch" not in Path(header).read_text():
                raise
            guess = first_guess(folder, header, netlist, cells, band, vtune)
            print(f"note: the first run stopped ({error}); run again from the operating point "
                  "without mismatch".replace("=", " "))
            text = deck.oscillator(header, netlist, cells, band, vtune, stop, STEP, start - 2 / target,
                                   TANK_START, guess)
            result = simulate(folder, text, vdd, start, stop)
        simulated = 2 / result["period"]
        frequency = trap_corrected(simulated, result["steps"])
        if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
            raise MeasurementError(f"the oscillator runs at {frequency / 1e9:.4f} GHz, "
                                   f"over 1% from {target / 1e9:.1f} GHz")
    except (MeasurementError, RuntimeError) as error:
        print(f"iq bench failed at {name}: {error}", file=sys.stderr)
        return 1

    source = "signoff's netlist" if os.environ.get("SIGNOFF_NETLIST") else "the schematics"
    notes = [
        f"iqdiv on the oscillator at {name}, {corner['temp']:g} C, from {source}, "
        f"band {band} at VTUNE {vtune:.4f} V ({REFERENCES[args.bin] / 1e6:g} MHz reference bin)",
        "mismatch seed " + (seed if seed else "none, no mismatch"),
        f"oscillator {frequency / 1e9:.4f} GHz ({simulated / 1e9:.4f} GHz as simulated with "
        f"{STEP * 1e12:.0f} ps steps)",
        f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, {args.cycles} output cycles",
        f"worst spacing {result['worst_spacing'][0]}, worst duty {result['worst_duty'][0]}",
        f"{cpu_seconds():.1f} CPU s",
    ]
    report(result, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
