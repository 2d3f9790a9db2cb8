"""Charge pump bench at one corner, as signoff's bench `pump`.

    python3 -m pump.bench

Runs benches/cp_match.sp (match over VCP, the disabled pump's current and the
DC current at VDD/2), benches/cp_pulse_gain.sp (charge of a pulse into the
filter through the pfd) and benches/cp_disabled.sp (supply current of the
disabled pump), two at a time, each in its own ngspice. It re-prints the
static deck's match_pct and disabled_na, and adds pulse_gain and
disabled_supply_ua. Under signoff the corner, header and netlist come from its
variables and the run folder is $SIGNOFF_DIR; SIGNOFF_CORNER picks the corner
by hand.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from base import kit
from base.kit import cpu_seconds
from pump import measure

DECKS = {"match": "benches/cp_match.sp", "pulse": "benches/cp_pulse_gain.sp",
         "disabled": "benches/cp_disabled.sp"}
WORKERS = 2
BLOCKS = ("cp", "pfd", "lpf")
# kit cells that the decks place themselves; signoff's netlist holds only
# those that the listed blocks use
BENCH_CELLS = {"sg13g2_inv_1", "sg13g2_tiehi", "sg13g2_tielo"}
STATIC_FIGURES = ("match_pct", "disabled_na")


def deck_text(text, includes):
    """The deck with one .include line for each path right after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise RuntimeError("the deck has no title line")
    return "\n".join([lines[0], *(f".include {path}" for path in includes), *lines[1:]]) + "\n"


def check_blocks(netlist, blocks=BLOCKS):
    """Raise unless the netlist defines every block that the decks place."""
    defined = kit.subcircuits(netlist)
    missing = [block for block in blocks if block not in defined]
    if missing:
        raise RuntimeError(f"the netlist {netlist} has no subcircuit {', '.join(missing)}")


def run_deck(folder, name, text):
    """Write one deck into its own subfolder and run it; return ngspice's output."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return kit.run(deck, folder)


def main():
    corner = kit.corner_from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "pump" / corner["name"])).resolve()
    header, netlist = kit.prepare(folder, corner)
    check_blocks(netlist)
    cells = kit.bench_cells(folder, netlist, BENCH_CELLS)
    includes = [Path(header).resolve(), Path(netlist).resolve(), cells.resolve()]
    texts = {name: deck_text((kit.ROOT / path).read_text(), includes) for name, path in DECKS.items()}
    mark = cpu_seconds()

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text) for name, text in texts.items()}
        logs = {name: future.result() for name, future in futures.items()}

    static = {name: measure.figure(logs["match"], name) for name in STATIC_FIGURES}
    dc = measure.parse_dc(logs["match"])
    charges = measure.parse_pulse(logs["pulse"])
    result = measure.pulse_gain(dc, charges)
    supplies = measure.parse_supply(logs["disabled"])
    supply = measure.disabled_supply(supplies, corner["vdd"])

    for line in logs["match"].splitlines():
        if line.startswith("note: code "):
            print(line)
    for code, row in result["per_code"].items():
        up, down = dc[code]
        print(f"note: code {code}: DC current {row['dc_ua']:.2f} uA at VDD/2 (up {up:.2f}, down {down:.2f}), "
              f"secant current {row['secant_ua']:.2f} uA from {measure.LOW_PS} to +{measure.HIGH_PS} ps "
              f"({charges[(code, measure.LOW_PS)]:.3f} to {charges[(code, measure.HIGH_PS)]:.3f} fC, "
              f"second cycle into the filter), gain {row['gain']:.4f}")
    for code in measure.SUPPLY_CODES:
        for place in measure.SUPPLY_PLACES:
            vcp, current = supplies[(code, place)]
            print(f"note: disabled pump, EN low, FRC high, FSEL 00, code {code}: supply {current:.4g} uA "
                  f"at VCP {vcp:.3f} V ({place})")
    for name in STATIC_FIGURES:
        print(f"{name} = {static[name]}")
    print(f"pulse_gain = {result['least']:.4f}")
    print(f"note: least pulse gain at code {result['least_code']}")
    print(f"disabled_supply_ua = {supply['worst']:.4g}")
    print(f"note: largest disabled supply at code {supply['worst_code']}, VCP {supply['worst_place']}; "
          f"{supply['mid']:.4g} uA at VDD/2")
    print(f"note: cpu time of this bench {cpu_seconds() - mark:.1f} s in ngspice")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, OSError) as error:  # MeasurementError is a ValueError
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
