"""Bench model: fit the loop model at one corner and print its figures.

Run as signoff's command bench `model` (through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), or by hand with `python3 -m model.run_model` at the
corner of $SIGNOFF_CORNER (typical when unset). With --drift (`make
model-drift`, outside CI) it also measures the 200 MHz band at the other
temperature ends and prints each bin's bandwidth and peaking after that drift.
"""

import argparse
import copy
import os
import resource
import sys
from pathlib import Path

from scipy.optimize import brentq

from base import kit
from model import fit, noise, response
from model.measure import MeasurementError, lock_figure, offset_drift, pulse_offset
from model.oscillator import Oscillator
from model.params import check

ROOT = Path(__file__).resolve().parent.parent
RATIO = 32
NOMINAL_BANDWIDTH = 7.8e6
OUTPUT_DIVIDER = 2


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def drift_map(params, temperature):
    """Scale and offset that map this corner's curves onto another temperature.

    The fit measured one band at two VTUNE points at that temperature. This
    corner's curves are mapped onto them by f' = a f + b, which keeps the
    measured change of gain as well as the shift.
    """
    drift = params["drift"][temperature]
    oscillator = Oscillator(params)
    (low, high), (f_low, f_high) = drift["vtune"], drift["frequency"]
    here_low = oscillator.frequency(drift["band"], low)
    here_high = oscillator.frequency(drift["band"], high)
    scale = (f_high - f_low) / (here_high - here_low)
    return scale, f_low - scale * here_low


def drifted(params, band, reference_hz, temperature):
    """Lock voltage and local gain of band at another temperature."""
    scale, offset = drift_map(params, temperature)
    oscillator = Oscillator(params)
    vtune = oscillator.voltage_for(band, (RATIO * reference_hz - offset) / scale)
    if vtune is None:
        return None
    return vtune, scale * oscillator.gain(band, vtune)


def drifted_trim(params, band, reference_hz, temperature):
    """ICP that the trim would pick on band if the calibration ran at another temperature."""
    scale, offset = drift_map(params, temperature)
    oscillator = Oscillator(params)
    vdd = float(params["corner"]["vdd"])
    low, high = (scale * oscillator.frequency(band, fraction * vdd) + offset for fraction in (3 / 8, 5 / 8))
    return fit.trim_code(low, high, reference_hz)


def nominal_trim(params, band, reference_hz, icp, constant):
    """Trim constant that would put the bandwidth at its nominal value."""
    point = response.lock_point(params, band, reference_hz, icp)

    def error(scale):
        figures = response.figures(params, band, reference_hz, icp, current=scale * point["current"])
        return figures["bandwidth"] - NOMINAL_BANDWIDTH

    return constant * brentq(error, 0.2, 3.0, xtol=1e-4)


def measure_band(params, band, header, netlist, folder):
    """The parameter set with band's own curve measured at 3/8 and 1/2 of VDD, where the
    search leaves the lock voltage."""
    vdd = float(params["corner"]["vdd"])
    runner = fit.Runner(folder, header, netlist, log=lambda text: print(f"note: {text}"))
    fractions = fit.CURVE_POINTS[1:3]
    frequencies, _ = fit.curve_points(runner, f"oscillator_band{band}", band, fractions, vdd)
    measured = copy.deepcopy(params)
    measured["oscillator"]["bands"][str(band)] = dict(vtune=[f * vdd for f in fractions],
                                                     frequency=frequencies)
    return check(measured)


def one_bin(params, reference_hz, header, netlist, folder, corner, lock):
    """Figures and notes of one reference bin, after the logic's lock run."""
    tag = f"{reference_hz / 1e6:g} MHz"
    band, icp = lock["band"], lock["icp"]
    print(f"note: {tag}: the logic chose band {band} and ICP {icp}, locked {lock['locked']}, ERR {lock['err']}")
    print(f"note: {tag}: the trim left the pump at code {icp} of 63")
    print(f"trim_code = {icp}")
    if 0 <= band <= 127 and str(band) not in params["oscillator"]["bands"]:
        # the lock run had this band's curve carried over from a measured neighbour
        params = measure_band(params, band, header, netlist, folder / f"band_{reference_hz / 1e6:g}")
        print(f"note: {tag}: band {band} was measured after the lock run, which used the curve of "
              f"its nearest measured band carried over by the tank model")
    try:
        print(f"lock_us = {lock_figure(lock):.3f}")
    except MeasurementError as error:
        print(f"note: {tag}: no lock time, {error}")
    if not 1 <= icp <= 63 or Oscillator(params).voltage_for(band, RATIO * reference_hz) is None:
        print(f"note: {tag}: band {band} and ICP {icp} give no lock point, so no bandwidth, peaking or jitter")
        return

    figures = response.figures(params, band, reference_hz, icp)
    print(f"note: {tag}: lock VTUNE {figures['vtune']:.4f} V, local Kv {figures['kv'] / 1e6:.1f} MHz/V, "
          f"pump {figures['current'] * 1e6:.1f} uA from its charge table about zero error, loop delay "
          f"{figures['delay'] * 1e9:.2f} ns")
    print(f"bw_mhz = {figures['bandwidth'] / 1e6:.3f}")
    print(f"peaking_db = {figures['peaking']:.3f}")
    trim = nominal_trim(params, band, reference_hz, icp, fit.TRIM_K)
    print(f"note: {tag}: a trim constant K of {trim:.0f} in place of {fit.TRIM_K} would put the "
          f"bandwidth at {NOMINAL_BANDWIDTH / 1e6:.1f} MHz")

    # lock voltage drift over temperature with the band and code kept
    for temperature in sorted(params.get("drift", {}), key=float):
        point = drifted(params, band, reference_hz, temperature)
        if point is None:
            print(f"note: {tag}: at {temperature} C band {band} no longer reaches "
                  f"{RATIO * reference_hz / 1e9:.4f} GHz")
            continue
        vtune, kv = point
        moved = response.figures(params, band, reference_hz, icp, vtune=vtune, kv=kv)
        print(f"note: {tag}: drifted to {temperature} C, lock VTUNE {vtune:.4f} V, local Kv "
              f"{kv / 1e6:.1f} MHz/V, bandwidth {moved['bandwidth'] / 1e6:.3f} MHz, peaking "
              f"{moved['peaking']:.3f} dB")
        print(f"note: {tag}: calibrated at {temperature} C on band {band}, the trim would pick ICP "
              f"{drifted_trim(params, band, reference_hz, temperature)}")

    # jitter
    sources = noise.measure_sources(header, netlist, folder / f"noise_{reference_hz / 1e6:g}", corner,
                                    band, figures["vtune"], icp)
    loop = dict(icp=figures["current"], kv=figures["kv"], filter=params["filter"], ratio=RATIO,
                reference_hz=reference_hz, delay=figures["delay"])
    output = RATIO * reference_hz / OUTPUT_DIVIDER
    result = noise.jitter(sources, loop, output)
    print(f"note: {tag}: the noise sources took {sources['cpu_s']:.1f} CPU s")
    print(f"note: {tag}: jitter at {output / 1e9:.3f} GHz is an estimate from .noise and the impulse "
          f"sensitivity function, not a simulated jitter; by source "
          + ", ".join(f"{name} {value * 1e15:.0f} fs" for name, value in result["by_source"].items()))
    print(f"jitter_ps = {result['jitter_s'] * 1e12:.4f}")


def offset_figure(offsets):
    """Print the static offset at each end of the control range and their larger magnitude."""
    found = []
    for entry in offsets:
        if "error" in entry:
            print(f"note: no static offset at VCP {entry['vcp']:.2f} V, {entry['error']}")
            continue
        try:
            offset = pulse_offset(entry["errors"], entry["charges"])
        except MeasurementError as error:
            print(f"note: no static offset at VCP {entry['vcp']:.2f} V, {error}")
            continue
        levels = entry["levels"]
        print(f"note: static offset {offset * 1e12:+.2f} ps from the pulse bench started at VCP "
              f"{entry['vcp']:.2f} V (VCP {min(levels):.3f} to {max(levels):.3f} V over its cycles)")
        found.append(offset)
    if len(found) < len(offsets):
        print("note: no offset_drift_ps, since an end of the control range has no offset")
        return
    print(f"offset_drift_ps = {offset_drift(found) * 1e12:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", action="store_true",
                        help="also fit the 200 MHz band at the other temperature ends")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    # cocotb passes this process's path to the simulator
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from verif.lock import run_lock

    corner = kit.corner_from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / f"bench_{corner['name']}"))
    folder = folder.resolve()
    header, netlist = kit.prepare(folder, corner)
    start = cpu_seconds()

    params = check(fit.fit(folder / "fit", header, netlist, corner, drift=args.drift))
    costs = dict(fit=cpu_seconds() - start)
    if not args.drift:
        print("note: the bandwidth after a temperature drift is not run in this bench; "
              "make model-drift runs it")
    print(f"note: model fitted at {corner['name']} from block benches (schematic, {kit.divider_view()}), "
          f"{params['fit']['cpu_s']:.1f} CPU s of ngspice")
    offset_figure(params["offsets"])
    mark = cpu_seconds()
    locks = {reference: run_lock(params, reference, folder / f"lock_{reference / 1e6:g}")
             for reference in fit.BINS}
    costs["lock runs"] = cpu_seconds() - mark
    mark = cpu_seconds()
    for reference in fit.BINS:
        one_bin(params, reference, header, netlist, folder, corner, locks[reference])
    costs["bins (band runs, noise, figures)"] = cpu_seconds() - mark
    print(f"note: bench model took {cpu_seconds() - start:.1f} CPU s at {corner['name']}: "
          + ", ".join(f"{name} {seconds:.1f}" for name, seconds in costs.items()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
