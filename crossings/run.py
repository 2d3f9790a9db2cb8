"""Each block's shortest bench at the corner crossings, run outside CI.

    python3 -m crossings.run [--workers 4] [--case ss_1v14_m40c] [--block cp]
"""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import criteria
from crossings.criteria import CrossingError, Verdict
from base import kit
from model import benches
from model.fit import FitError, columns, fit_filter

OUT = kit.ROOT / "build" / "crossings"

CASES = [
    dict(name="ss_1v14_m40c", process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    dict(name="ff_1v14_125c", process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    dict(name="ss_1v14_125c_rc_bcs", process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="wcs"),
    dict(name="ff_1v26_m40c_rc_wcs", process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="bcs"),
]
TYPICAL = dict(kit.CORNERS["tt_1v20_25c"], name="tt_1v20_25c")

DECKS = [
    ("fcount", "fcount_count"),
    ("cp", "cp_current"),
    ("cp", "cp_force"),
    ("tspc", "tspc_divide"),
    ("bias", "bias_startup"),
    ("div4", "div4_divide"),
    ("refbuf", "refbuf_delay"),
    ("pfd", "pfd_timing"),
    ("div2", "div2_divide"),
    ("bias", "bias_dc"),
]
SIMS = [
    ("vco", "osc", "signoff/topquadclock.toml"),
    ("iqdiv", "iqdiv", "signoff/iqdiv.toml"),
]
LONG = ("osc", "fcount_count", "cp_current", "cp_force")
ORDER = ["refbuf", "pfd", "cp", "bias", "lpf", "vco", "iqdiv", "div2", "tspc", "div4", "fcount"]
SOURCES = dict(osc="schematic oscillator, extracted iqdiv", iqdiv="extracted iqdiv")
CHANGED = ["spice", "benches", "osc", "iq", "layout"]


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    return folder


def prepare(folder, corner):
    folder = fresh(folder)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(kit.header_text(corner))
    netlist.write_text(kit.netlist_text())
    return header, netlist


def run_deck(corner, deck):
    folder = OUT / corner["name"] / deck
    prepare(folder, corner)
    source = kit.ROOT / "benches" / f"{deck}.sp"
    shutil.copy(source, folder / source.name)
    for extra in (kit.ROOT / "benches" / "lib").glob("*.sp"):
        shutil.copy(extra, folder / extra.name)
    text = kit.run(folder / source.name, folder)
    return criteria.DECKS[deck](text, corner)


def run_filter(corner):
    folder = OUT / corner["name"] / "filter_ac"
    header, netlist = prepare(folder, corner)
    kit.bench_cells(folder, netlist, set())
    deck = folder / "filter_ac.sp"
    deck.write_text(benches.filter_ac(header, netlist, folder))
    kit.run(deck, folder)
    frequency, (real_y, imag_y, real_h, imag_h) = columns(folder / "filter_ac.txt", 4)
    return fit_filter(frequency, real_y + 1j * imag_y, real_h + 1j * imag_h)


def corner_table(corner):
    lines = ["", "[[corner]]"]
    for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt"):
        value = corner[key]
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def write_config(source):
    """A private copy of a configuration with the crossings added as corners."""
    target = OUT / "cfg" / Path(source).name
    target.parent.mkdir(parents=True, exist_ok=True)
    text = (kit.ROOT / source).read_text()
    target.write_text(text + "".join(corner_table(corner) for corner in CASES))
    result = subprocess.run(["signoff", "validate", str(target)], cwd=kit.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"signoff validate {target.relative_to(kit.ROOT)} failed: "
                            + (result.stdout + result.stderr).strip())
    return target


def bench_rows(config, bench):
    """Names of the [[spec]] rows of a configuration and its includes that judge a bench."""
    names = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads((kit.ROOT / path).read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            read(name)
        for row in data.get("spec", []):
            if str(row.get("figure", "")).startswith(bench + "."):
                names.append(row["name"])

    read(str(config))
    if not names:
        raise CrossingError(f"{config} has no row on bench {bench}")
    return names


def run_sim(corner, bench, config):
    name = corner["name"]
    out = OUT / "sim" / f"{bench}_{name}"
    log = OUT / "sim" / f"{bench}_{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config.relative_to(kit.ROOT)), bench, "--corner", name,
               "--at", f"temp={corner['temp']:g}", "-j", "1", "--out", str(out.relative_to(kit.ROOT))]
    environment = dict(os.environ, OSC_WORKERS="1")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=kit.ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text(errors="replace")
    return criteria.sim(text, bench, bench_rows(config.relative_to(kit.ROOT), bench), corner, result.returncode)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *CHANGED], cwd=kit.ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        return "unknown commit"
    text = head.stdout.strip()
    if status.stdout.strip():
        text += " with uncommitted changes in " + ", ".join(sorted({line[3:].split("/")[0]
                                                                     for line in status.stdout.splitlines()}))
    return text


def cpu_minutes():
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    return used / 60


class Report:
    def __init__(self, path):
        self.handle = open(path, "w")

    def __call__(self, line=""):
        print(line, flush=True)
        self.handle.write(line + "\n")
        self.handle.flush()


def guarded(work, *arguments):
    """The verdict of one job, or a FAIL that says why it could not run or be read."""
    try:
        return work(*arguments)
    except (CrossingError, FitError, RuntimeError, OSError, ValueError) as error:
        return Verdict(misses=[f"could not run or read: {error}"])


def line(block, bench, case, verdict, source="schematic"):
    status = "pass" if verdict.passed else "FAIL"
    text = f"{block:<7} {bench:<13} {case:<20} {status:<4}  " + "; ".join(verdict.figures)
    text += f" [{source}]"
    if verdict.misses:
        text += "  missed: " + "; ".join(verdict.misses)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--case", action="append", choices=[case["name"] for case in CASES])
    parser.add_argument("--block", action="append", choices=ORDER)
    args = parser.parse_args(argv)

    cases = [case for case in CASES if not args.case or case["name"] in args.case]
    blocks = set(args.block or ORDER)
    OUT.mkdir(parents=True, exist_ok=True)
    report = Report(OUT / "crossings.log")
    started = time.time()
    begun = commit()
    report(f"corner crossings at {begun}, {args.workers} workers, one ngspice thread each")
    for case in cases:
        report(f"case {case['name']}: {case['process']} MOS, {case['vdd']} V, {case['temp']} C, "
               f"res {case['res']}, cap {case['cap']}, hbt {case['hbt']}")

    # private configurations for the command benches
    configs = {}
    for block, bench, source in SIMS:
        if block in blocks:
            try:
                configs[bench] = write_config(source)
            except (CrossingError, OSError) as error:
                configs[bench] = error

    jobs = []
    for case in cases:
        for block, bench, source in SIMS:
            if block in blocks:
                config = configs[bench]
                if isinstance(config, Exception):
                    jobs.append(((block, bench, case["name"]), lambda error=config: Verdict(
                        misses=[f"could not run: {error}"])))
                else:
                    jobs.append(((block, bench, case["name"]),
                                 lambda case=case, bench=bench, config=config: guarded(run_sim, case, bench, config)))
        for block, deck in DECKS:
            if block in blocks:
                jobs.append(((block, deck, case["name"]), lambda case=case, deck=deck: guarded(run_deck, case, deck)))
        if "lpf" in blocks:
            jobs.append((("lpf", "filter_ac", case["name"]), lambda case=case: guarded(run_filter, case)))
    if "lpf" in blocks:
        jobs.append((("lpf", "filter_ac", TYPICAL["name"]), lambda: guarded(run_filter, TYPICAL)))
    # every case's long runs first, so that the pool ends together
    jobs.sort(key=lambda job: job[0][1] not in LONG)

    results = {}
    with ThreadPoolExecutor(max(1, args.workers)) as pool:
        futures = {pool.submit(work): key for key, work in jobs}
        for future, key in futures.items():
            results[key] = future.result()

    # the filter is judged against the typical corner's own fit
    if "lpf" in blocks:
        typical = results.pop(("lpf", "filter_ac", TYPICAL["name"]))
        for case in cases:
            key = ("lpf", "filter_ac", case["name"])
            found = results[key]
            if isinstance(typical, Verdict):
                results[key] = Verdict(misses=["the typical corner's filter fit failed: " + "; ".join(typical.misses)])
            elif not isinstance(found, Verdict):
                results[key] = criteria.lpf(found[0], found[1], typical[0])
        if not isinstance(typical, Verdict):
            report(f"note: lpf at tt_1v20_25c: R2 {typical[0]['r2'] / 1e3:.2f} kohm, C2 {typical[0]['c2'] * 1e12:.2f} pF, "
                   f"C1 {typical[0]['c1'] * 1e12:.3f} pF, R3 {typical[0]['r3'] / 1e3:.2f} kohm, "
                   f"C3 {typical[0]['c3'] * 1e12:.4f} pF")

    report()
    ordered = sorted(results, key=lambda key: (ORDER.index(key[0]), key[1],
                                               [case["name"] for case in cases].index(key[2])))
    for key in ordered:
        report(line(*key, results[key], SOURCES.get(key[1], "schematic")))

    failed = [key for key in ordered if not results[key].passed]
    report()
    ended = commit()
    if ended != begun:
        report(f"note: the tree changed during the run, now {ended}")
    for case in cases:
        mine = [key for key in ordered if key[2] == case["name"]]
        misses = [f"{block} {bench}" for block, bench, name in failed if name == case["name"]]
        report(f"summary {case['name']}: {len(mine) - len(misses)} of {len(mine)} pass"
               + (", FAIL: " + ", ".join(misses) if misses else ""))
    report(f"summary: {len(ordered) - len(failed)} of {len(ordered)} pass, {len(failed)} FAIL; "
           f"{time.time() - started:.0f} s wall, {cpu_minutes():.1f} CPU minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
