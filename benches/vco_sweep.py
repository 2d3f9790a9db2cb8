"""Run benches/vco_tran.sp over band codes and tuning voltages at one corner.

    python3 benches/vco_sweep.py 0:0.3 64:0.6 127:0.9 [--corner ss_1v14_125c] [--temp T] [--vdd V]
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loop import kit  # noqa: E402

DECK = kit.ROOT / "benches" / "vco_tran.sp"
FIGURES = ("freq", "amp", "vbc", "vemin", "idd", "tstart")


def run_point(corner, code, vtune, tstop):
    name = f"vco_sweep_{corner['name']}_t{corner['temp']:g}_v{corner['vdd']:g}_c{code}_{vtune:g}"
    folder = kit.ROOT / "build" / "run" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    (folder / "header.spice").write_text(kit.header_text(corner))
    (folder / "cells.spice").write_text(kit.netlist_text())
    for extra in (kit.ROOT / "benches" / "lib").glob("*.sp"):
        (folder / extra.name).write_text(extra.read_text())
    text, count = re.subn(r"^\.param code=\S+ vtune=\S+ tstop=\S+$",
                          f".param code={code} vtune={vtune} tstop={tstop}",
                          DECK.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{DECK} has no single .param code line")
    deck = folder / DECK.name
    deck.write_text(text)
    log = kit.run(deck, folder)
    values = {}
    for key in FIGURES:
        found = re.findall(rf"^{key} = (\S+)$", log, flags=re.MULTILINE)
        if not found:
            raise RuntimeError(f"{key} missing from {folder}")
        values[key] = float(found[-1])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="+", help="CODE:VTUNE")
    parser.add_argument("--corner", default="tt_1v20_25c", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--tstop", default="8n")
    args = parser.parse_args(argv)

    corner = dict(kit.CORNERS[args.corner], name=args.corner)
    if args.temp is not None:
        corner["temp"] = args.temp
    if args.vdd is not None:
        corner["vdd"] = args.vdd
    print(f"{corner['name']} temp {corner['temp']:g} C vdd {corner['vdd']:g} V")
    print(" code  vtune    f/GHz   amp/V  vbc/V  ve,min/V  idd/mA  start/ns")
    for point in args.points:
        code, vtune = point.split(":")
        values = run_point(corner, int(code), float(vtune), args.tstop)
        print(f"{int(code):5d} {float(vtune):6.3f} {values['freq'] / 1e9:8.4f} {values['amp']:7.3f}"
              f" {values['vbc']:6.3f} {values['vemin']:9.3f} {-values['idd'] * 1e3:7.3f}"
              f" {values['tstart'] * 1e9:9.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
