"""doc/phase_noise.png, phase noise by source at the typical corner.

    python3 -m model.plot_noise [--sources build/noise/tt_band41.json]

Without --sources it runs measure_sources at tt_1v20_25c first (under a CPU
minute). The lock point (band, VTUNE, pump code and current, local gain and
loop delay) is the one that bench model reported at tt_1v20_25c for 200 MHz
(make model-drift at 9a5a15c, schematic blocks), and the filter is the
starting set.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from base import kit
from model import noise

BAND = 41
VTUNE = 0.5673
ICP = 43
CURRENT = 296.0e-6
KV = 206.8e6
DELAY = 0.99e-9
OUTPUT = kit.ROOT / "doc" / "phase_noise.png"
LABELS = {"oscillator": "oscillator", "pump": "pump", "filter_r2": "R2", "filter_r3": "R3",
          "reference": "reference", "total": "total"}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sources", help="sources saved by model.noise --save at tt_1v20_25c")
    args = parser.parse_args(argv)
    settings = [f"--band={BAND}", f"--vtune={VTUNE}", f"--icp={ICP}", f"--current={CURRENT}",
                f"--kv={KV}", f"--delay={DELAY}"]
    if args.sources:
        sources = json.loads(Path(args.sources).read_text())
        loop = noise.standalone_loop(CURRENT, KV, 200e6, DELAY)
    else:
        sources, loop = noise.run_corner(noise.arguments(settings))
    if sources.get("corner") != "tt_1v20_25c" or sources.get("band") != BAND:
        print(f"plot_noise: the sources are not those of tt_1v20_25c at band {BAND}", file=sys.stderr)
        return 1
    result = noise.jitter(sources, loop, 3.2e9)

    figure, axis = plt.subplots(figsize=(6, 3.8))
    for name, label in LABELS.items():
        values = result["phase_noise_dbc"][name]
        if name == "total":
            text = f"{label}, {result['jitter_s'] * 1e15:.0f} fs rms"
            axis.semilogx(result["frequency_hz"], values, "k", linewidth=1.6, label=text)
        else:
            text = f"{label}, {result['by_source'][name] * 1e15:.0f} fs"
            axis.semilogx(result["frequency_hz"], values, linewidth=1.0, label=text)
    axis.set_xlim(noise.BAND_HZ)
    axis.set_ylim(-170, -90)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 3.2 GHz (dBc/Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"estimate from .noise and the ISF (schematic), tt_1v20_25c, band {BAND}\n"
                   f"pump {CURRENT * 1e6:.0f} uA, Kv {KV / 1e6:.0f} MHz/V, python3 -m model.plot_noise",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=72)
    print(f"plot_noise: wrote {OUTPUT}, total {result['jitter_s'] * 1e12:.3f} ps rms")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
