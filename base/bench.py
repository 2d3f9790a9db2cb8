"""Run one ngspice bench deck at one corner, outside signoff.

    python3 -m base.bench benches/cp_force.sp [--corner tt_1v20_25c] [--tag NAME]

The deck includes header.spice and cells.spice, which are written into its
own run folder under build/run/ with the kit's .spiceinit.
"""

import argparse
import shutil
import sys
from pathlib import Path

from base import kit


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_1v20_25c", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--tag", default="")
    args = parser.parse_args(argv)

    deck = Path(args.deck).resolve()
    corner = dict(kit.CORNERS[args.corner], name=args.corner)
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    name = deck.stem + "_" + args.corner + (("_" + args.tag) if args.tag else "")
    folder = kit.ROOT / "build" / "run" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    (folder / "header.spice").write_text(kit.header_text(corner))
    (folder / "cells.spice").write_text(kit.netlist_text())
    shutil.copy(deck, folder / deck.name)
    for extra in (kit.ROOT / "benches" / "lib").glob("*.sp"):
        shutil.copy(extra, folder / extra.name)
    try:
        text = kit.run(folder / deck.name, folder)
    except RuntimeError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
