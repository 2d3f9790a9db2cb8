"""Plots for the documentation, from the typical-corner loop runs.

Generated files: doc/lock_transient.png and doc/loop_response.png. The run
folder of bench loop may be given, by default the one of `make loop`.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from base import kit
from model import linear

RUN = kit.ROOT / "build" / "corners" / "loop_tt_1v20_25c"
DOC = kit.ROOT / "doc"
# bench model's pump current at tt_1v20_25c after the trim with K 2640, from its
# charge table (make model-drift at 9a5a15c)
CURRENT = 296e-6


def lock_transient(run=RUN):
    record = json.loads((run / "settling.json").read_text())
    ref_edges = np.array(record["reference_edges"])
    errors = np.array(record["errors"])
    data = np.loadtxt(run / "settling" / "waves.txt")
    time, vtune = data[:, 0], data[:, 5]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(ref_edges * 1e9, errors * 1e12, ".-", markersize=3)
    top.set_ylabel("FDIV - REFCK (ps)")
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e9, vtune)
    bottom.set_ylabel("VTUNE (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"settling run (make loop), tt_1v20_25c, band {record['band']}, ICP {record['icp']} "
                  "(schematic pump, behavioural oscillator)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient.png", dpi=90)


def loop_response():
    frequency = np.logspace(5, 8.5, 400)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for scale_rc, trim in ((0.80, 1.15), (1.0, 1.0), (1.24, 0.85)):
        g = linear.open_loop(frequency, CURRENT * trim / scale_rc, 200e6, 0.5e-9, scale_rc)
        h = 20 * np.log10(np.abs(g / (1 + g)))
        axis.semilogx(frequency / 1e6, h, label=f"RC x{scale_rc:.2f}, trim x{trim:.2f}")
    axis.set_xlabel("offset (MHz)")
    axis.set_ylabel("closed loop (dB)")
    axis.set_ylim(-20, 4)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"linear loop, {CURRENT * 1e6:.0f} uA and 200 MHz/V, 0.5 ns delay, present filter", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "loop_response.png", dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0]) if argv else RUN
    loop_response()
    if (run / "settling.json").exists():
        lock_transient(run)
    else:
        print(f"plots: no settling run in {run}, so doc/lock_transient.png was not made")
    return 0


if __name__ == "__main__":
    sys.exit(main())
