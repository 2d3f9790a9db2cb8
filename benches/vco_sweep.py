"""Run benches/vco_tran.sp over band codes and tuning voltages at one corner.

    python3 benches/vco_sweep.py 0:0.3 64:0.6 127:0.9 [--corner ss_1v14_125c] [--temp T] [--vdd V]
        [--blocks DIR] [--folder DIR] [--jobs N] [--json FILE]
"""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from base import kit  # noqa: E402

DECK = kit.ROOT / "benches" / "vco_tran.sp"
FIGURES = ("freq", "amp", "vbc", "vemin", "veavg", "vb", "idd", "tstart")
MAX_JOBS = 3
FIRST_STEPS = ("3p", "1p", "2p")


def netlist_text(blocks_folder=None):
    parts = [kit.STDCELL.read_text()]
    for block in kit.BLOCKS:
        path = kit.ROOT / "spice" / f"{block}.sp"
        if blocks_folder is not None and (Path(blocks_folder) / f"{block}.sp").exists():
            path = Path(blocks_folder) / f"{block}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def parse_figures(log, folder):
    values = {}
    for key in FIGURES:
        found = re.findall(rf"^{key} = (\S+)$", log, flags=re.MULTILINE)
        if not found:
            raise RuntimeError(f"{key} missing from {folder}")
        values[key] = float(found[-1])
    return values


def run_point(corner, code, vtune, tstop, blocks_folder=None, root=None):
    root = Path(root).resolve() if root else kit.ROOT / "build" / "run"
    name = f"vco_sweep_{corner['name']}_t{corner['temp']:g}_v{corner['vdd']:g}_c{code}_{vtune:g}"
    folder = root / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    (folder / "header.spice").write_text(kit.header_text(corner))
    (folder / "cells.spice").write_text(netlist_text(blocks_folder))
    for extra in (kit.ROOT / "benches" / "lib").glob("*.sp"):
        (folder / extra.name).write_text(extra.read_text())
    text, count = re.subn(r"^\.param code=\S+ vtune=\S+ tstop=\S+$",
                          f".param code={code} vtune={vtune} tstop={tstop}",
                          DECK.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise RuntimeError(f"{DECK} has no single .param code line")
    deck = folder / DECK.name
    for first in FIRST_STEPS:
        deck.write_text(re.sub(r"^\.tran \S+ ", f".tran {first} ", text, count=1, flags=re.MULTILINE))
        try:
            return parse_figures(kit.run(deck, folder), folder)
        except RuntimeError as error:
            if not failed_at_start(folder / "vco_tran.log"):
                raise
            last = error
    raise RuntimeError(f"every first step failed: {last}")


def failed_at_start(log):
    """True when ngspice gave up on its very first time point.

    rfmode=1 devices (pspnqs103va) sometimes fail to converge there, at a few
    bias points only, and pass with another first step. The print step sets
    the first step and the maximum step stays 3 ps, so a rerun reads the same.
    """
    found = re.search(r"Timestep too small; time = (\S+),", Path(log).read_text(errors="replace"))
    return bool(found) and float(found.group(1)) < 1e-12


def corner_settings(name, temp=None, vdd=None):
    corner = dict(kit.CORNERS[name], name=name)
    if temp is not None:
        corner["temp"] = temp
    if vdd is not None:
        corner["vdd"] = vdd
    return corner


def sweep(corner, points, tstop="8n", blocks_folder=None, root=None, jobs=1):
    """Figures at every (code, vtune) point, in the order given."""
    jobs = max(1, min(jobs, MAX_JOBS))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, corner, code, vtune, tstop, blocks_folder, root)
                   for code, vtune in points]
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="+", help="CODE:VTUNE")
    parser.add_argument("--corner", default="tt_1v20_25c", choices=sorted(kit.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--tstop", default="8n")
    parser.add_argument("--blocks", help="folder whose block files replace those of spice/")
    parser.add_argument("--folder", help="root of the run folders (build/run by default)")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--json", help="write the figures to this file")
    args = parser.parse_args(argv)

    corner = corner_settings(args.corner, args.temp, args.vdd)
    points = []
    for point in args.points:
        code, vtune = point.split(":")
        points.append((int(code), float(vtune)))
    try:
        results = sweep(corner, points, args.tstop, args.blocks, args.folder, args.jobs)
    except RuntimeError as error:
        print(f"vco sweep failed: {error}", file=sys.stderr)
        return 1

    print(f"{corner['name']} temp {corner['temp']:g} C vdd {corner['vdd']:g} V")
    print(" code  vtune    f/GHz   amp/V  vbc/V  ve,min/V  ve,avg/V   vb/V  idd/mA  start/ns")
    for (code, vtune), values in zip(points, results):
        print(f"{code:5d} {vtune:6.3f} {values['freq'] / 1e9:8.4f} {values['amp']:7.3f}"
              f" {values['vbc']:6.3f} {values['vemin']:9.3f} {values['veavg']:9.3f}"
              f" {values['vb']:6.3f} {-values['idd'] * 1e3:7.3f} {values['tstart'] * 1e9:9.2f}")
    if args.json:
        rows = [dict(code=code, vtune=vtune, **values) for (code, vtune), values in zip(points, results)]
        Path(args.json).write_text(json.dumps(dict(corner=corner, points=rows), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
