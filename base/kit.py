"""Kit set-up for the project's own ngspice runs."""

import os
import resource
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parent.parent

CORNERS = {
    "tt_1v20_25c": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ"),
    "ss_1v14_125c": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff_1v26_m40c": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

BLOCKS = ["refbuf", "pfd", "cp", "lpf", "bias", "vco", "coil", "iqdiv", "div2",
          "tspc", "div4", "fcount"]


def corner_from_env():
    """Corner settings from signoff's variables, else the typical corner."""
    name = os.environ.get("SIGNOFF_CORNER", "tt_1v20_25c")
    if name in CORNERS:
        settings = dict(CORNERS[name])
    else:
        settings = dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ")
    for key in ("process", "res", "cap", "hbt"):
        value = os.environ.get("SIGNOFF_" + key.upper())
        if value:
            settings[key] = value
    for key in ("vdd", "temp"):
        value = os.environ.get("SIGNOFF_" + key.upper())
        if value:
            settings[key] = float(value)
    settings["name"] = name
    return settings


def divider_view():
    """How the drawn iqdiv enters a run, for the notes that benches print."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return "iqdiv as signoff's netlist gives it, extracted from its layout"
    return "iqdiv schematic"


def header_text(corner):
    """Model lines of one corner, as signoff writes them."""
    lines = [
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{OSDI / name}'")
    return "\n".join(lines) + "\n"


def netlist_text(blocks=BLOCKS):
    """The project's block files and the kit cells, for runs outside signoff."""
    parts = [STDCELL.read_text()]
    for block in blocks:
        path = ROOT / "spice" / f"{block}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def kit_cells(names):
    """Subcircuit text of the named kit standard cells."""
    found = {}
    current = None
    for line in STDCELL.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower() if words[1].lower() in names else None
            if current:
                found[current] = []
        if current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = set(names) - set(found)
    if missing:
        raise RuntimeError(f"the kit has no cell {sorted(missing)}")
    return "\n".join("\n".join(found[name]) for name in sorted(found)) + "\n"


def subcircuits(netlist):
    """Lower-case names of the subcircuits that a netlist defines."""
    defined = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    return defined


def bench_cells(folder, netlist, names):
    """Write the kit cells that the bench itself uses and the netlist lacks.

    signoff's netlist holds only the cells that the listed blocks use, so the
    strobe-path load's flip-flops and the bench's tie cells may be missing.
    """
    defined = subcircuits(netlist)
    path = Path(folder) / "bench_cells.spice"
    path.write_text(kit_cells(set(names) - defined) if set(names) - defined else "* none\n")
    return path


def prepare(folder, corner=None):
    """Write the header, the netlist and .spiceinit into a run folder.

    Under signoff the header and netlist come from its variables.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)
    corner = corner or corner_from_env()
    (folder / "header.spice").write_text(header_text(corner))
    (folder / "cells.spice").write_text(netlist_text())
    return folder / "header.spice", folder / "cells.spice"


def run(deck, folder, timeout=None):
    """Run one ngspice deck in batch mode; raise on any failure."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for marker in ("Error:", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker.strip()}' on {deck}; see {log}")
    return text


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    deck = folder / "deck.sp"
    deck.write_text(text)
    log = run(deck, folder)
    return folder / "waves.txt", log
