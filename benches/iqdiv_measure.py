"""Figures of the iqdiv quadrature bench from its wrdata file.

    python3 benches/iqdiv_measure.py build/run/iqdiv_quadrature_tt_1v20_25c [--cycles 8]
    python3 benches/iqdiv_measure.py build/run/iqdiv_sensitivity_tt_1v20_25c --sensitivity
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from iq import measure  # noqa: E402
from iq.measure import MeasurementError, crossings, spacing_degrees  # noqa: E402

NAMES = ["TP", "TN", "IP", "IN", "QP", "QN", "CK0_P", "CK0_N", "CK90_P", "CK90_N",
         "supply", "source_p", "source_n"]


def load(path):
    return measure.load(path, NAMES)


def window_edges(edges, start):
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError("too few edges in the window")
    return edges


def duty(time, value, threshold, start):
    rise = window_edges(crossings(time, value, threshold, True), start)
    fall = window_edges(crossings(time, value, threshold, False), start)
    periods = np.diff(rise)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise MeasurementError("a cycle is missing an edge")
    return measure.duty(rise, fall)


def sensitivity(folder, fin=6.4e9, window=3e-9):
    """Tank swing at the pins and whether I runs at exactly half the tank, one row a file."""
    files = [path for path in Path(folder).glob("iqdiv_sensitivity_*") if path.name.split("_")[-1].isdigit()]
    files.sort(key=lambda path: -int(path.name.split("_")[-1]))
    if not files:
        raise MeasurementError(f"{folder}: no sensitivity files")
    print("source mV  tank V peak  I output GHz  period spread  divides")
    for path in files:
        table = np.loadtxt(path)
        if table.ndim != 2 or table.shape[1] != 14:
            raise MeasurementError(f"{path}: expected 14 columns")
        time = table[:, 0]
        span = time >= time[-1] - window
        tank = 0.5 * (table[span, 1] - table[span, 3])
        rise = crossings(time, table[:, 5] - table[:, 7], 0.0, True)
        rise = rise[rise >= time[-1] - window]
        if rise.size < 3:
            frequency, spread, divides = 0.0, float("inf"), False
        else:
            periods = np.diff(rise)
            frequency = 1.0 / periods.mean()
            spread = (periods.max() - periods.min()) / periods.mean()
            divides = abs(frequency / (fin / 2) - 1) < 0.002 and spread < 0.02
        millivolts = int(path.name.split("_")[-1])
        print(f"{millivolts:9d}  {tank.max():11.3f}  {frequency * 1e-9:12.4f}  {100 * spread:12.2f} %  {'yes' if divides else 'no'}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--file", default="iqdiv_quadrature.data")
    parser.add_argument("--sensitivity", action="store_true")
    args = parser.parse_args(argv)

    if args.sensitivity:
        sensitivity(args.folder)
        return 0

    time, wave = load(Path(args.folder) / args.file)
    vdd = float(np.median(wave["TP"]))
    half = vdd / 2

    ck0 = crossings(time, wave["CK0_P"], half, True)
    if ck0.size < args.cycles + 2:
        print(f"divider did not run: {ck0.size} CK0_P edges", file=sys.stderr)
        return 1
    period = float(np.mean(np.diff(ck0[-args.cycles - 1:])))
    start = ck0[-args.cycles - 1] - 1e-15
    stop = time[-1]
    span = time >= start

    print(f"output period        {period * 1e12:8.2f} ps ({1e-9 / period:.4f} GHz)")
    ck90 = window_edges(crossings(time, wave["CK90_P"], half, True), start)
    spacing = spacing_degrees(window_edges(ck0, start), ck90, period)
    print(f"I/Q spacing          {spacing.mean():8.2f} deg  min {spacing.min():.2f}  max {spacing.max():.2f}")
    ck0n = window_edges(crossings(time, wave["CK0_N"], half, True), start)
    print(f"CK0_N after CK0_P    {spacing_degrees(window_edges(ck0, start), ck0n, period).mean():8.2f} deg")
    ck90n = window_edges(crossings(time, wave["CK90_N"], half, True), start)
    print(f"CK90_N after CK0_P   {spacing_degrees(window_edges(ck0, start), ck90n, period).mean():8.2f} deg")
    for name in ("CK0_P", "CK0_N", "CK90_P", "CK90_N"):
        shares = duty(time, wave[name], half, start)
        print(f"duty {name:<15} {100 * shares.mean():8.2f} %    min {100 * shares.min():.2f}  max {100 * shares.max():.2f}")
        low, high = wave[name][span].min(), wave[name][span].max()
        print(f"  levels             {low:8.3f} to {high:.3f} V")

    for pair in (("IP", "IN"), ("QP", "QN")):
        differential = wave[pair[0]][span] - wave[pair[1]][span]
        common = 0.5 * (wave[pair[0]][span] + wave[pair[1]][span])
        print(f"swing {pair[0]}-{pair[1]}          {differential.max():8.3f} / {differential.min():.3f} V differential peak, common mode {common.mean():.3f} V")
    tank = wave["TP"][span] - wave["TN"][span]
    print(f"tank at pins         {tank.max() / 2:8.3f} V peak per side")

    dt = np.diff(time[span])
    current = -wave["supply"][span]
    average = float(np.sum(0.5 * (current[1:] + current[:-1]) * dt) / (stop - start))
    print(f"VDD current          {average * 1e3:8.3f} mA, power {average * vdd * 1e3:.3f} mW")

    # input admittance from the fundamental of the current into TP
    fin = 2.0 / period
    t = time[span]
    current_p = -wave["source_p"][span]
    voltage_p = wave["TP"][span]
    kernel = np.exp(-2j * np.pi * fin * t)
    weights = np.concatenate(([0.0], dt))
    i1 = np.sum(current_p * kernel * weights)
    v1 = np.sum((voltage_p - voltage_p.mean()) * kernel * weights)
    admittance = i1 / v1
    print(f"input at TP          {admittance.imag / (2 * np.pi * fin) * 1e15:8.2f} fF, {1 / admittance.real if admittance.real else float('inf'):.0f} ohm parallel")
    return 0


if __name__ == "__main__":
    sys.exit(main())
