"""Reference spur with the transistor pump in lock, as signoff's bench `spur`.

Run by hand with `python3 -m spur.bench`; SIGNOFF_CORNER picks the corner.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from base import decks, kit
from base import measure as loop_measure
from base.decks import measure_refbuf_delay
from base.kit import cpu_seconds, simulate
from base.measure import fit_point, load
from base.presets import PRESETS
from spur import measure
from verif.measure import count_difference, pump_code as trim_rule, trim_constant

TARGET_HZ = decks.REFERENCE_HZ * decks.RATIO
TRIM_K = trim_constant()

# With the drawn iqdiv the tank is still settling at 2.5 ns; at band 2 of
# ss_1v14_125c the 6.4 GHz voltage read there is 3.8 mV off the 8 ns one.
OSCILLATOR_STOP = 8e-9
OSCILLATOR_WINDOW = 2e-9
OSCILLATOR_STEP = 4e-12
LOCK_SPAN = 0.04
WORKERS = 2

# a whole number of FDIV periods leaves FDIV at mid-rail at the operating
# point, which then fails at ss_1v14_125c
FIRST_EDGE = 6.25e-9
APPLIED_ERROR = 10e-12
# The pump holds VCP at VDD/2 until release, up to 40 mV from the lock voltage,
# and the filter zero (R2 C2, 240 ns) then leaves a slow ring with a period
# near 130 ns. Since the force ladder holds VCP within a millivolt of its tap,
# the step at release is the whole distance, and at band 2 of ss_1v14_125c the
# edge error still moved 4.2 ps across the window after 160 ns and 1.15 ps
# after 260 ns.
SETTLE_TIME = 260e-9
CYCLES = 6
STEP = 20e-12
NAMES = ["v(refck)", "v(fdiv)", "v(vtune)"]


def pump_code(low_hz, high_hz, reference_hz=decks.REFERENCE_HZ, constant=None):
    """N5 - N3 and ICP from the oscillator at 3VDD/8 and 5VDD/8 by the logic's trim rule."""
    if high_hz <= low_hz:
        raise loop_measure.MeasurementError(
            f"the oscillator does not rise from 3VDD/8 to 5VDD/8 ({low_hz / 1e9:.4f} to {high_hz / 1e9:.4f} GHz)")
    difference = count_difference(low_hz, high_hz, reference_hz)
    return difference, trim_rule(difference, TRIM_K if constant is None else constant)


def lock_point(points):
    """Lock voltage and local gain from the two points that bracket 6.4 GHz."""
    for first, second in zip(points, points[1:]):
        if first["circuit"] <= TARGET_HZ <= second["circuit"]:
            gain = (second["circuit"] - first["circuit"]) / (second["vtune"] - first["vtune"])
            return first["vtune"] + (TARGET_HZ - first["circuit"]) / gain, gain
    raise loop_measure.MeasurementError(
        f"{TARGET_HZ / 1e9:.2f} GHz lies outside {points[0]['vtune']:.3f} to "
        f"{points[-1]['vtune']:.3f} V at this band")


def oscillator_points(folder, header, netlist, band, voltages):
    def one(vtune):
        text = decks.oscillator_fit(header, netlist, band, vtune, OSCILLATOR_STOP, OSCILLATOR_STEP)
        waves, _ = simulate(folder / f"oscillator_{vtune:.4f}", text)
        time, wave = load(waves, ["v(tp)", "v(tn)", "v(vtune)"])
        return fit_point(time, wave, OSCILLATOR_STOP, OSCILLATOR_WINDOW)

    with ThreadPoolExecutor(WORKERS) as pool:
        points = list(pool.map(one, voltages))
    for first, second in zip(points, points[1:]):
        if second["vtune"] <= first["vtune"] or second["circuit"] <= first["circuit"]:
            listed = ", ".join(f"{point['circuit'] / 1e9:.4f}" for point in points)
            raise loop_measure.MeasurementError(f"the oscillator does not rise with VTUNE ({listed} GHz)")
    return points


def lock_deck(header, netlist, band, code, points, vdd, lock_voltage, applied_error, stop):
    # C2 starts at the lock voltage, so that only the small phase error has to
    # settle. With that start the first Newton pass at ss_1v14_125c ends in a
    # NaN from the bias block's diode HBT, so the operating point is found by
    # gmin stepping alone (noopiter).
    fit = [(point["vtune"], point["circuit"]) for point in points]
    return decks.settling_loop(header, netlist, dict(band=band, icp=code), fit, vdd / 2,
                               FIRST_EDGE, applied_error, stop, STEP, NAMES,
                               filter_start=lock_voltage, noopiter=True)


def window(time, wave, vdd, release):
    """The last CYCLES whole reference cycles, once SETTLE_TIME has passed."""
    ref_edges = loop_measure.edges(time, wave["v(refck)"], vdd / 2, name="REFCK")
    ref_edges = ref_edges[ref_edges < time[-1] - decks.PERIOD / 2]
    if ref_edges.size < CYCLES + 1:
        raise loop_measure.MeasurementError(f"the run has {ref_edges.size} reference edges")
    start = ref_edges[-CYCLES - 1]
    if start < release + SETTLE_TIME - decks.PERIOD:
        raise loop_measure.MeasurementError(
            f"the window starts {(start - release) * 1e9:.1f} ns after release, before the loop has settled")
    ref_edges = ref_edges[-CYCLES - 1:]
    feedback_edges = loop_measure.edges(time, wave["v(fdiv)"], vdd / 2, name="FDIV")
    errors = loop_measure.pair_errors(ref_edges, feedback_edges, decks.PERIOD)
    return start, start + CYCLES * decks.PERIOD, ref_edges, errors


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, help="band code in place of the corner's preset")
    args = parser.parse_args(argv)

    corner = kit.corner_from_env()
    band = args.band if args.band is not None else PRESETS.get(corner["name"], {}).get("band")
    if band is None:
        print(f"spur: no preset band for corner {corner['name']}", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "spur" / corner["name"])).resolve()
    header, netlist = kit.prepare(folder, corner)
    kit.bench_cells(Path(netlist).parent, netlist, decks.BENCH_CELLS)
    vdd = corner["vdd"]
    mark = cpu_seconds()

    # oscillator with its real loads, bracketing the preset's 6.4 GHz voltage
    centre = PRESETS[corner["name"]]["vtune"] if args.band is None else vdd / 2
    voltages = [3 * vdd / 8, centre - LOCK_SPAN, centre + LOCK_SPAN, 5 * vdd / 8]
    points = oscillator_points(folder, header, netlist, band, voltages)
    difference, code = pump_code(points[0]["circuit"], points[-1]["circuit"])
    lock_voltage, gain = lock_point(points[1:3])
    print(f"note: oscillator at band {band} (schematic oscillator, {kit.divider_view()}, real loads, step-corrected): "
          + ", ".join(f"{point['vtune']:.4f} V {point['circuit'] / 1e9:.4f} GHz" for point in points)
          + f"; {TARGET_HZ / 1e9:.2f} GHz at {lock_voltage:.4f} V, local gain {gain / 1e6:.1f} MHz/V")
    print(f"note: trim rule: N5 - N3 = {difference} counts gives pump code {code}")

    buffer_delay = measure_refbuf_delay(folder, header, netlist, vdd)

    # pump in lock
    stop = FIRST_EDGE + APPLIED_ERROR + 1.5e-9 + SETTLE_TIME + (CYCLES + 1) * decks.PERIOD
    text, release = lock_deck(header, netlist, band, code, points, vdd, lock_voltage,
                              APPLIED_ERROR - buffer_delay, stop)
    waves, _ = simulate(folder / "lock", text)
    time, wave = load(waves, NAMES)
    start, finish, ref_edges, errors = window(time, wave, vdd, release)
    settling = measure.settling(time, wave["v(vtune)"], ref_edges, errors)
    print(f"note: over {start * 1e9:.2f} to {finish * 1e9:.2f} ns the edge error moves "
          f"{settling['edge_drift_s'] * 1e12:.2f} ps (at most {measure.EDGE_DRIFT_LIMIT * 1e12:.1f}) "
          f"and VTUNE's cycle mean {settling['vtune_drift_v'] * 1e3:.3f} mV "
          f"(at most {measure.VTUNE_DRIFT_LIMIT * 1e3:.1f})")
    measure.check_settled(settling)
    figures = measure.reference_spur(time, wave["v(vtune)"], gain, decks.REFERENCE_HZ, start, finish)

    print(f"note: pump in lock (schematic refbuf, pfd, cp, lpf and bias around the fitted "
          f"oscillator), {start * 1e9:.2f} to {finish * 1e9:.2f} ns: settled VTUNE "
          f"{figures['mean_v']:.4f} V against {lock_voltage:.4f} V fitted, edge error "
          f"{np.mean(errors) * 1e12:.2f} ps with a spread of {np.ptp(errors) * 1e12:.2f} ps, "
          f"VTUNE ripple {figures['ripple_v'] * 1e3:.3f} mV at 200 MHz and "
          f"{figures['second_v'] * 1e3:.3f} mV at 400 MHz")
    print(f"note: second harmonic sideband {figures['second_dbc']:.2f} dBc")
    print(f"note: cpu time of this bench {(cpu_seconds() - mark) / 60:.2f} min")
    print(f"spur_dbc = {figures['spur_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
