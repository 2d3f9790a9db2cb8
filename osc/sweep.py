"""Every band at VTUNE 0.3 and 0.9 V at one corner and temperature.

    python3 -m osc.sweep --corner ss_1v14_125c --temp -40 --workers 3
    python3 -m osc.sweep --document

A run writes build/oscbench/sweep/CORNER_tTEMP/summary.json, or failure.json
when a point fails, and --document gathers them into doc/oscillator_bands.rst.
"""

import argparse
import json
import sys

import numpy as np

from base import kit
from osc import deck, measure
from osc.bench import JOIN, LOAD, TUNING_HIGH_HZ, TUNING_LOW_HZ, Points, cpu_seconds
from osc.measure import HIGH, LOW, MeasurementError

SWEEPS = kit.ROOT / "build" / "oscbench" / "sweep"
DOCUMENT = kit.ROOT / "doc" / "oscillator_bands.rst"
TEMPS = (-40.0, 25.0, 125.0)


def summarise(curves):
    """Ends, steps, margins and the least overlap of a whole bank, from {code: {vtune: frequency}}."""
    for code in range(128):
        if code not in curves or LOW not in curves[code] or HIGH not in curves[code]:
            raise MeasurementError(f"band {code} was not measured at both ends")
    steps = {vtune: np.array([curves[code][vtune] - curves[code + 1][vtune] for code in range(127)])
             for vtune in (LOW, HIGH)}
    overlaps = [measure.overlap_pct(curves[code], curves[code + 1]) for code in range(127)]
    least = int(np.argmin(overlaps))
    smallest = {vtune: int(np.argmin(values)) for vtune, values in steps.items()}
    return dict(
        f_low=curves[127][LOW],
        f_high=curves[0][HIGH],
        mean_step={str(v): float(values.mean()) for v, values in steps.items()},
        least_step={str(v): [float(values[smallest[v]]), smallest[v]] for v, values in steps.items()},
        least_overlap=[float(overlaps[least]), least],
        join_overlap=float(overlaps[JOIN]),
        margin_low=(TUNING_LOW_HZ - curves[127][LOW]) / float(steps[LOW][JOIN:].mean()),
        margin_high=(curves[0][HIGH] - TUNING_HIGH_HZ) / float(steps[HIGH][:JOIN].mean()),
    )


def sweep(corner, workers, command):
    temp = float(corner["temp"])
    folder = (SWEEPS / f"{corner['name']}_t{temp:g}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("summary.json", "failure.json"):
        (folder / stale).unlink(missing_ok=True)
    header, netlist = kit.prepare(folder, corner)
    cells = kit.bench_cells(folder, netlist, deck.BENCH_CELLS)
    points = Points(folder, header, netlist, cells, workers)
    record = dict(corner=corner["name"], temp=temp, command=command)
    try:
        points.run(temp, temp, [(code, v) for code in range(128) for v in (LOW, HIGH)])
        summary = summarise({code: points.curve(temp, code) for code in range(128)})
    except (MeasurementError, RuntimeError) as error:
        points.save(folder / "points.json")
        record.update(error=str(error), cpu_s=cpu_seconds())
        (folder / "failure.json").write_text(json.dumps(record, indent=1) + "\n")
        raise
    points.save(folder / "points.json")
    summary.update(record, cpu_s=cpu_seconds(), retries=points.retries,
                   first_step=sorted(points.first_step))
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def ghz(value):
    return f"{value / 1e9:.4f} GHz"


def mhz(value):
    return f"{value / 1e6:.2f} MHz"


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def title(corner, temp):
    return f"{corner} at {temp:g} C"


def section(summary):
    heading = title(summary["corner"], summary["temp"])
    low, high = str(LOW), str(HIGH)
    least_low, where_low = summary["least_step"][low]
    least_high, where_high = summary["least_step"][high]
    overlap, where = summary["least_overlap"]
    rows = [
        ("Figure", "Value", "Where"),
        ("lowest frequency", ghz(summary["f_low"]), "band 127 at 0.3 V"),
        ("highest frequency", ghz(summary["f_high"]), "band 0 at 0.9 V"),
        ("margin below 6.15 GHz", f"{summary['margin_low']:.1f} steps", "mean step of bands 63 to 127 at 0.3 V"),
        ("margin above 6.45 GHz", f"{summary['margin_high']:.1f} steps", "mean step of bands 0 to 63 at 0.9 V"),
        ("mean step", mhz(summary["mean_step"][low]), "0.3 V"),
        ("mean step", mhz(summary["mean_step"][high]), "0.9 V"),
        ("least step", mhz(least_low), f"bands {where_low} and {where_low + 1} at 0.3 V"),
        ("least step", mhz(least_high), f"bands {where_high} and {where_high + 1} at 0.9 V"),
        ("least overlap", f"{overlap:.0f}% of the step", f"bands {where} and {where + 1}"),
        ("overlap at the MSB join", f"{summary['join_overlap']:.0f}% of the step", f"bands {JOIN} and {JOIN + 1}"),
    ]
    lines = [heading, "-" * len(heading), "",
             f"Made by ``{summary['command']}`` in {summary['cpu_s'] / 60:.0f} CPU minutes.", ""]
    lines += table(rows)
    if summary["retries"]:
        lines += ["", f"{len(summary['retries'])} points did not settle in {deck.STOP * 1e9:g} ns and were rerun "
                  f"for {2 * deck.STOP * 1e9:g} ns."]
    if summary["first_step"]:
        lines += ["", "The simulator stopped at the first time point of "
                  + ", ".join(summary["first_step"]) + ". Each was rerun once with a "
                  f"{deck.ps(deck.RERUN_PRINT_STEP)}s print step and the same maximum step."]
    return lines + [""]


def failed_section(failure):
    heading = title(failure["corner"], failure["temp"])
    return [heading, "-" * len(heading), "",
            f"``{failure['command']}`` failed after {failure['cpu_s'] / 60:.0f} CPU minutes: "
            f"{failure['error']}", ""]


def overview(found):
    rows = [("Corner", "Temperature", "Lowest", "Highest", "Least overlap", "Where")]
    for (corner, temp), summary in found.items():
        if "error" in summary:
            rows.append((corner, f"{temp:g} C", "failed", "", "", ""))
            continue
        overlap, where = summary["least_overlap"]
        rows.append((corner, f"{temp:g} C", ghz(summary["f_low"]), ghz(summary["f_high"]),
                     f"{overlap:.0f}%", f"bands {where} and {where + 1}"))
    return table(rows)


def document():
    found = {}
    for path in sorted(SWEEPS.glob("*/summary.json")) + sorted(SWEEPS.glob("*/failure.json")):
        record = json.loads(path.read_text())
        found[(record["corner"], record["temp"])] = record
    if not found:
        raise MeasurementError(f"no sweep summaries under {SWEEPS}")
    ordered = {(corner, temp): found[(corner, temp)] for corner in kit.CORNERS for temp in TEMPS
               if (corner, temp) in found}
    lines = [
        ".. generated by python3 -m osc.sweep --document from build/oscbench/sweep/*/summary.json",
        "",
        "Oscillator bands",
        "================",
        "",
        "The oscillator is tuned in two stages. The 7-bit binary capacitor bank (BAND[6:0]) selects "
        "the band, code 0 being the highest and code 127 the lowest, and the varactor moves the "
        "frequency within the band as VTUNE goes from 0.3 to 0.9 V. The bank must reach below 6.15 GHz "
        "and above 6.45 GHz, and adjacent bands must overlap by at least 30% of their step, at every "
        "corner and temperature.",
        "",
        "Every code was simulated at VTUNE 0.3 V and 0.9 V with the point deck of the oscillator bench, "
        "one corner and temperature a run. All figures are schematic. The oscillator, coil, bias and "
        "loop filter are transistor level, VTUNE is forced through the filter, and the tank is loaded "
        f"by {LOAD}. Each frequency is taken from the rising zero crossings of the tank voltage over the "
        f"last {deck.WINDOW * 1e9:g} ns of a {deck.STOP * 1e9:g} ns run with {deck.STEP * 1e12:g} ps steps. "
        "Trapezoidal integration makes a simulated tank run "
        "slow by about (2 pi f h)^2 / 12 at a step h, 0.34% at 6.4 GHz and 5 ps, and this lag is "
        "removed from every frequency with the steps of its own window.",
        "",
        "The step is the frequency difference of adjacent codes at one VTUNE. The overlap of codes n and "
        "n + 1 is the frequency of code n + 1 at 0.9 V less that of code n at 0.3 V, as a share of their "
        "step averaged over both ends. A margin is the distance from a bank end to the tuning range in "
        "mean steps of that half of the bank. The signoff bench osc measures only the overlap at the "
        "MSB join, so the sweep is the record for every other pair.",
        "",
        "Summary",
        "-------",
        "",
    ]
    lines += overview(ordered) + [""]
    missing = [title(corner, temp) for corner in kit.CORNERS for temp in TEMPS
               if (corner, temp) not in found]
    if missing:
        lines += ["No sweep has been recorded for " + ", ".join(missing) + ".", ""]
    for record in ordered.values():
        lines += failed_section(record) if "error" in record else section(record)
    DOCUMENT.write_text("\n".join(lines).rstrip() + "\n")
    return DOCUMENT


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--document", action="store_true")
    args = parser.parse_args(argv)

    try:
        if args.document:
            print(f"wrote {document()}")
            return 0
        if not args.corner:
            parser.error("--corner is needed for a sweep")
        corner = dict(kit.CORNERS[args.corner], name=args.corner)
        if args.temp is not None:
            corner["temp"] = args.temp
        command = (f"python3 -m osc.sweep --corner {args.corner} --temp {float(corner['temp']):g} "
                   f"--workers {args.workers}")
        summary = sweep(corner, args.workers, command)
    except (MeasurementError, RuntimeError) as error:
        print(f"osc sweep failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(section(summary)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
