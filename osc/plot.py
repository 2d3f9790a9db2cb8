"""doc/tuning_curves.png from the oscillator bench's points at the typical corner.

    python3 -m osc.bench --corner tt_1v20_25c --temp T      (T = -40, 25 and 125)
    python3 -m osc.plot
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from base import kit  # noqa: E402
from osc.bench import GAIN_POINTS, TARGETS, TUNING_HIGH_HZ, TUNING_LOW_HZ  # noqa: E402
from osc.measure import MeasurementError  # noqa: E402

TEMPS = (-40.0, 25.0, 125.0)
RUNS = kit.ROOT / "build" / "oscbench"
FIGURE = kit.ROOT / "doc" / "tuning_curves.png"
COLOURS = {-40.0: "tab:blue", 25.0: "tab:green", 125.0: "tab:red"}


def bands_in_use(rows, temp):
    """Curves {band: [(vtune, frequency)]} of the bands measured at every gain point at temp."""
    found = {}
    for row in rows:
        if row["temp"] == temp:
            found.setdefault(row["band"], []).append((row["vtune"], row["frequency"]))
    curves = {band: sorted(points) for band, points in sorted(found.items())
              if set(GAIN_POINTS) <= {vtune for vtune, _ in points}}
    if not curves:
        raise MeasurementError(f"no band has all of {GAIN_POINTS} V at {temp:g} C")
    return curves


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--output", default=str(FIGURE))
    args = parser.parse_args(argv)

    found = {}
    try:
        for temp in TEMPS:
            path = Path(args.runs) / f"tt_1v20_25c_t{temp:g}" / "points.json"
            if not path.exists():
                raise MeasurementError(f"{path} is missing, run "
                                       f"python3 -m osc.bench --corner tt_1v20_25c --temp {temp:g}")
            found[temp] = bands_in_use(json.loads(path.read_text()), temp)
    except (MeasurementError, ValueError, KeyError) as error:
        print(f"osc plot failed: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    axes.axhspan(TUNING_LOW_HZ / 1e9, TUNING_HIGH_HZ / 1e9, color="0.93", zorder=0)
    for target in TARGETS:
        axes.axhline(target / 1e9, color="0.55", linewidth=0.6, linestyle="--", zorder=1)
    for temp, curves in found.items():
        for band, points in curves.items():
            axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], "o-",
                      color=COLOURS[temp], markersize=3, linewidth=1.1)
        axes.plot([], [], "o-", color=COLOURS[temp], markersize=3,
                  label=f"{temp:g} C, bands " + " and ".join(str(band) for band in curves))
    axes.set_xlim(0.27, 0.93)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("bands in use, tt_1v20_25c, schematic with iqdiv load (osc bench)", fontsize=8)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
