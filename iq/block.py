"""I/Q spacing of iqdiv alone, clocked from sine tank halves (signoff bench iqdiv).

    python3 -m iq.block [--corner ff_1v26_m40c] [--temp -40] [--cycles 8]

Under signoff the corner, temperature, header and netlist come from its
variables and the run folder is $SIGNOFF_DIR. The bias block, div2 and tspc
come from spice/, since the drawn block's configuration lists iqdiv alone.
Prints iqdiv.phase_deg, the spacing of adjacent output phases furthest from 90 degrees.
"""

import argparse
import os
import sys
from pathlib import Path

from iq import deck
from iq.bench import STEP, cpu_seconds, settle_time, simulate, window
from iq.measure import MeasurementError
from base import kit

FREQUENCY = 6.4e9
# Settle before the window. At ss_1v14_125c and -40 C the drawn block alone read
# 91.84 degrees after 6 ns, and 90.39, 89.59, 90.52 and 89.49 after 10, 14, 18
# and 24 ns: a slow wobble of about 0.5 degree remains there (clock switches at
# 0.54 mA; doc/failures/iqdiv-block-slow-cold-settle.md).
SETTLE = {"tt_1v20_25c": 4.75e-9, "ss_1v14_125c": 10e-9, "ff_1v26_m40c": 4.75e-9}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--settle", type=float, help="ns before the window")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    if args.corner:
        corner = dict(kit.CORNERS[args.corner], name=args.corner)
    else:
        corner = kit.corner_from_env()
    if args.temp is not None:
        corner["temp"] = args.temp
    name = corner["name"]
    vdd = float(corner["vdd"])

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or
                  kit.ROOT / "build" / "iq" / f"iqdiv_{name}_t{corner['temp']:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = kit.prepare(folder, corner)
    if not os.environ.get("SIGNOFF_NETLIST"):
        # the deck brings bias, div2 and tspc itself
        netlist.write_text(kit.netlist_text(["iqdiv"]))
    cells = kit.bench_cells(folder, netlist, deck.BENCH_CELLS)
    settle = args.settle * 1e-9 if args.settle is not None else settle_time(name, SETTLE)
    start, stop = window(FREQUENCY, args.cycles, settle)
    text = deck.block(header, netlist, cells, FREQUENCY, stop, STEP, start - 2 / FREQUENCY)

    try:
        result = simulate(folder, text, vdd, start, stop)
    except (MeasurementError, RuntimeError) as error:
        print(f"iqdiv bench failed at {name}, {corner['temp']:g} C: {error}", file=sys.stderr)
        return 1

    source = "signoff's netlist" if os.environ.get("SIGNOFF_NETLIST") else "the schematic"
    spacing = ", ".join(f"{key} {value:.3f}" for key, value in result["spacing"].items())
    duty = ", ".join(f"{key} {value:.3f}" for key, value in result["duty"].items())
    print(f"note: iqdiv from {source} at {name}, {corner['temp']:g} C, clocked at "
          f"{FREQUENCY / 1e9:g} GHz through {deck.TANK_SOURCE_OHMS} ohm a side")
    print(f"note: window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, {args.cycles} output cycles")
    print(f"note: spacing in degrees: {spacing}")
    print(f"note: duty cycle in percent: {duty}")
    print(f"note: {cpu_seconds():.1f} CPU s")
    print(f"phase_deg = {result['worst_spacing'][1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
