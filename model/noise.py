"""Phase noise and integrated jitter of the loop, estimated from simulated
sensitivities and device noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so nothing here is a simulated jitter. The oscillator's impulse
sensitivity comes from charge kicks in one transient, its device noise from
.noise at bias points taken across the cycle, and the two are combined by the
cyclostationary method of Hajimiri and Lee. The pump's output noise is taken
with both currents on, which only happens for the PFD's reset overlap in each
reference period, the filter resistors add their thermal noise, and the
reference is a flat -150 dBc/Hz.

    python3 -m model.noise --band 40 --vtune 0.5405 --icp 43 --current 274.2e-6 --kv 162.5e6

runs measure_sources at the corner of $SIGNOFF_CORNER (typical by default) and
prints the jitter at that lock point.
"""

import argparse
import json
import math
import operator
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from base import kit
from model import filter as loop_filter
from model import isf

BOLTZMANN = 1.380649e-23
REFERENCE_DBC = -150.0
OUTPUT_DIVIDER = 2
BAND_HZ = (10e3, 100e6)
GRID_POINTS = 1201

KICKS = 20
KICK_SPACING = 5
KICK_CHARGE = 10e-15
KICK_RISE = 4e-12
KICK_START = 2.5e-9
PERIOD_GUESS = 1 / 6.3e9
SETTLE_CYCLES = 2
HARMONICS = 4
STEP = 3e-12
SEED = 1

PHASES = 12
CLUSTERING = 0.7
NOISE_SWEEP = "dec 2 1k 20g"

PUMP_FAST_HZ = 1e9
PFD_PERIOD = 2e-9
PFD_EDGE = 30e-12

BENCH_CELLS = {"sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1"}
NOTE = ("estimate from .noise at bias points and the impulse sensitivity function, "
        "not a simulated jitter; reference taken as -150 dBc/Hz flat")


class NoiseError(ValueError):
    pass


def read_raw(path):
    """Variable names and values (points x variables) of a binary ngspice raw file."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1])
                continue
            listing = False
        if line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise NoiseError(f"{path} holds {fields.get('Flags')!r} data, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path} has no variable or point count") from None
    if count != len(names) or count == 0:
        raise NoiseError(f"{path} lists {len(names)} variables, expected {count}")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise NoiseError(f"{path} holds {values.size} numbers, expected {count * points}")
    return names, values.reshape(points, count)


def device_spectra(path, output):
    """Noise power (unit^2/Hz) of each device into one output, and the frequencies."""
    names, values = read_raw(path)
    if names[0] != "frequency":
        raise NoiseError(f"{path} does not start with frequency")
    prefix = "onoise_"
    columns = {}
    for index, name in enumerate(names):
        if name.startswith(prefix) and name != "onoise_spectrum":
            columns.setdefault(name[len(prefix):], index)
    # a device's parts are listed under its own name with a suffix
    devices = [name for name in columns
               if not any(name[cut] == "_" and name[:cut] in columns for cut in range(len(name)))]
    if not devices:
        raise NoiseError(f"{path} holds no device noise for {output}")
    power = {}
    for device in devices:
        power[device] = values[:, columns[device]] ** 2
        if not np.all(np.isfinite(power[device])):
            raise NoiseError(f"{path}: {device} has noise that is not finite")
    return values[:, 0], power


def subckt_lines(text, name):
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            lines.append(line)
        elif inside:
            lines.append(line)
            if head == ".ends":
                break
    if not lines:
        raise NoiseError(f"the netlist has no subcircuit {name}")
    return lines


def coupled_nodes(netlist_text):
    """Inner nodes of the oscillator joined to TP or TN by a cap_cmim."""
    lines = subckt_lines(netlist_text, "vco")
    ports = {word.lower() for word in lines[0].split()[2:]}
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        cells = [word for word in words[1:] if "=" not in word]
        if len(cells) != 3 or cells[-1].lower() != "cap_cmim":
            continue
        ends = [node.lower() for node in cells[:2]]
        for near, far in (ends, ends[::-1]):
            if near in ("tp", "tn") and far not in ports and far not in found:
                found.append(far)
    if not found:
        raise NoiseError("no oscillator node is coupled to the tank through cap_cmim")
    return found


def tie_lines(prefix, value, width):
    lines = []
    for bit in reversed(range(width)):
        cell = "sg13g2_tiehi" if (value >> bit) & 1 else "sg13g2_tielo"
        lines.append(f"xtie_{prefix}{bit} {prefix}{bit} vdd 0 {cell}")
    return lines


def includes(header, netlist, folder):
    return [f".include {header}", f".include {netlist}",
            f".include {Path(folder) / 'bench_cells.spice'}"]


BAND_NETS = " ".join(f"band{bit}" for bit in reversed(range(7)))
ICP_NETS = " ".join(f"icp{bit}" for bit in reversed(range(6)))


def kick_schedule(count=KICKS, seed=SEED):
    """Kick times and signed charges.

    The frequency is not known before the run, so a regular spacing could
    put every kick near the same phase. Each kick is placed instead at a
    random point of its own cycle, from a fixed seed.
    """
    generator = np.random.default_rng(seed)
    offsets = generator.uniform(0.0, 1.0, count)
    signs = generator.choice([-1.0, 1.0], count)
    times = KICK_START + PERIOD_GUESS * (KICK_SPACING * np.arange(count) + offsets)
    return times, signs * KICK_CHARGE


def oscillator_transient(header, netlist, folder, band, vtune, times, charges, probes):
    current = charges / KICK_RISE
    points = ["0 0"]
    for time, peak in zip(times, current):
        points += [f"{time - KICK_RISE:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_RISE:.6e} 0"]
    stop = times[-1] + (KICK_SPACING + 1) * PERIOD_GUESS
    saved = " ".join(f"v({node})" for node in probes)
    lines = [
        "oscillator at the lock band with its divider load and charge kicks into TP",
        *includes(header, netlist, folder),
        "",
        "vdd vdd 0 {vdd}",
        f"vcp vcp 0 {vtune}",
        "xlpf vcp vtune 0 lpf",
        *tie_lines("band", band, 7),
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        f"xvco tp tn vtune {BAND_NETS} en ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        "xiqdiv tp tn ip in qp qn ck0_p ck0_n ck90_p ck90_n ibcml ibbuf vdd 0 iqdiv",
        "",
        "* estimated loads on the divider: div2 clock inputs and the strobe path",
        "cl_ip ip 0 25f",
        "cl_in in 0 25f",
        "cl_qp qp 0 25f",
        "cl_qn qn 0 25f",
        "cl_ck0p ck0_p 0 50f",
        "cl_ck0n ck0_n 0 50f",
        "cl_ck90p ck90_p 0 50f",
        "cl_ck90n ck90_n 0 50f",
        "",
        "* wire loads as in pll_core",
        "cw_tp tp 0 10f",
        "cw_tn tn 0 10f",
        "cw_vtune vtune 0 20f",
        "cw_ibcml ibcml 0 30f",
        "cw_ibvco ibvco 0 20f",
        "cw_ibbuf ibbuf 0 20f",
        "",
        "* kicks, both signs, so that what a kick's corners leave can be told apart",
        "ikick 0 tp pwl(" + " ".join(points) + ")",
        "",
        "* the divider's latches are symmetric, so they start from a set state",
        ".ic v(tp)={vdd+0.02} v(tn)={vdd-0.02}",
        ".ic v(ip)={vdd-0.2} v(in)={vdd-0.4} v(qp)={vdd-0.2} v(qn)={vdd-0.4}",
        ".options method=trap reltol=1e-3",
        ".control",
        f"save {saved}",
        f"tran {STEP * 1e12:g}p {stop:.6e} 0 {STEP * 1e12:g}p",
        f"wrdata waves.txt {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillator_noise(header, netlist, folder, band, vtune, states, held):
    """.noise at each bias point with the tank nodes held, three outputs a point.

    TP and TN are held by sources whose currents are the outputs, and the
    nodes coupled to them are held through large inductors, which set their
    bias and leave them free at every noise frequency.
    """
    lines = [
        "oscillator device noise into the held tank at bias points of the cycle",
        *includes(header, netlist, folder),
        "",
        "vdd vdd 0 {vdd}",
        f"vtune vtune 0 {vtune}",
        *tie_lines("band", band, 7),
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        f"xvco tp tn vtune {BAND_NETS} en ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        "cw_ibvco ibvco 0 20f",
        "",
        "* tank held, its currents read",
        f"vhold_tp hold_tp 0 {states[0]['tp']:.6f}",
        f"vhold_tn hold_tn 0 {states[0]['tn']:.6f}",
        "vsense_tp hold_tp tp 0",
        "vsense_tn hold_tn tn 0",
        "hsense_tp sense_tp 0 vsense_tp 1",
        "hsense_tn sense_tn 0 vsense_tn 1",
        "",
        "* coupled nodes held at dc only",
    ]
    for node in held:
        lines += [f"vhold_{node} hold_{node} 0 {states[0][node]:.6f}",
                  f"lhold_{node} hold_{node} xvco.{node} 1e6"]
    lines += [
        "",
        "vin in 0 dc 0 ac 1",
        "rin in 0 1k",
        "",
        "* KLU breaks .noise",
        ".options sparse noopiter",
        ".control",
        "set filetype=binary",
    ]
    run = 0
    for index, state in enumerate(states):
        for node in ["tp", "tn", *held]:
            lines.append(f"alter vhold_{node} dc={state[node]:.6f}")
        for output, probe in (("p", "v(sense_tp)"), ("n", "v(sense_tn)"), ("d", "v(sense_tp,sense_tn)")):
            lines += [f"noise {probe} vin {NOISE_SWEEP} 1",
                      f"setplot noise{2 * run + 1}",
                      f"write phase{index}_{output}.raw"]
            run += 1
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_noise(header, netlist, folder, icp, vcp):
    """Output current noise of the pump with both currents on at the lock voltage.

    In the loop this noise flows only during the reset overlap. Noise faster
    than the reference (the level at PUMP_FAST_HZ) is thinned by the overlap
    duty, and slower noise (flicker, the reference amplifier's band) by its
    square, as the mean of the gating window.
    """
    lines = [
        "pump output current noise with up and down both on",
        *includes(header, netlist, folder),
        "",
        "vdd vdd 0 {vdd}",
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xtie_high high vdd 0 sg13g2_tiehi",
        "xtie_low low vdd 0 sg13g2_tielo",
        *tie_lines("icp", icp, 6),
        "xtie_frc frc vdd 0 sg13g2_tielo",
        "xtie_fsel1 fsel1 vdd 0 sg13g2_tielo",
        "xtie_fsel0 fsel0 vdd 0 sg13g2_tielo",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        "",
        "* both on, through kit inverters",
        "xdrive_up up low vdd 0 sg13g2_inv_1",
        "xdrive_upb upb high vdd 0 sg13g2_inv_1",
        "xdrive_dn dn low vdd 0 sg13g2_inv_1",
        "xdrive_dnb dnb high vdd 0 sg13g2_inv_1",
        f"xcp up upb dn dnb vcp {ICP_NETS} frc fsel1 fsel0 en ibcp vdd 0 cp",
        "cw_ibcp ibcp 0 20f",
        "",
        "* output held at the lock voltage, its current read",
        f"vhold hold 0 {vcp}",
        "vsense hold vcp 0",
        "hsense sense 0 vsense 1",
        "vin in 0 dc 0 ac 1",
        "rin in 0 1k",
        "",
        "* KLU breaks .noise",
        ".options sparse",
        ".control",
        "set filetype=binary",
        f"noise v(sense) vin {NOISE_SWEEP} 1",
        "setplot noise1",
        "write pump.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pfd_overlap(header, netlist, folder):
    """Reset overlap of the PFD with its inputs in phase."""
    high = PFD_PERIOD / 2 - PFD_EDGE
    source = f"pulse(0 {{vdd}} 0.5n {PFD_EDGE:.3e} {PFD_EDGE:.3e} {high:.4e} {PFD_PERIOD:.4e})"
    lines = [
        "pfd reset overlap, inputs in phase",
        *includes(header, netlist, folder),
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* inputs through 50 ohm with real edges",
        f"vref refsource 0 {source}",
        "rref refsource refck 50",
        f"vdiv divsource 0 {source}",
        "rdiv divsource fdiv 50",
        "xpfd refck fdiv up upb dn dnb vdd 0 pfd",
        "",
        "* pump switch gates and wire, as in the pfd bench",
        "cup up 0 10f",
        "cupb upb 0 10f",
        "cdn dn 0 10f",
        "cdnb dnb 0 10f",
        "cw_refck refck 0 10f",
        "cw_fdiv fdiv 0 10f",
        "",
        ".options method=trap reltol=1e-3",
        ".control",
        f"tran 2p {0.5e-9 + 1.75 * PFD_PERIOD:.4e} 0 10p",
        "meas tran up_rise when v(up)={vdd/2} rise=2",
        "meas tran up_fall when v(up)={vdd/2} fall=2",
        "meas tran dn_rise when v(dn)={vdd/2} rise=2",
        "meas tran dn_fall when v(dn)={vdd/2} fall=2",
        "let overlap_up = up_fall - up_rise",
        "let overlap_dn = dn_fall - dn_rise",
        "print overlap_up overlap_dn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return kit.run(deck, folder)


def printed(log, name):
    found = [line.split("=", 1)[1].split()[0] for line in log.splitlines()
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if not found:
        raise NoiseError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise NoiseError(f"{name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def read_waves(path, names):
    if not Path(path).exists():
        raise NoiseError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise NoiseError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def cycle_phases(count=PHASES, clustering=CLUSTERING):
    """Bias-point phases, denser near the zero crossings, and their weights.

    The pair switches within a small part of the cycle around each zero
    crossing, where the sensitivity also peaks, so equal steps in phase would
    sample the largest noise with one or two points. The phases are equal
    steps of theta mapped by phase = theta - clustering * sin(2 theta) / 2,
    and each weight is that mapping's slope, so the weighted sum is a periodic
    trapezoid rule and the weights add up to one.
    """
    theta = 2 * np.pi * np.arange(count) / count
    phases = theta - clustering * np.sin(2 * theta) / 2
    weights = (1 - clustering * np.cos(2 * theta)) / count
    return phases, weights


def bias_states(time, waves, first_kick, nodes, phases):
    """Node voltages at the given phases of the last whole cycle before the kicks."""
    crossings = isf.rising_crossings(time, waves["tp"] - waves["tn"])
    crossings = crossings[crossings < first_kick - 0.05 * PERIOD_GUESS]
    if crossings.size < 2:
        raise NoiseError("no whole cycle before the first kick")
    start, stop = crossings[-2], crossings[-1]
    states = []
    for phase in phases:
        moment = start + (stop - start) * phase / (2 * np.pi)
        states.append({node: float(np.interp(moment, time, waves[node])) for node in nodes})
    return states


def interpolate_log(frequency, values, at):
    """Power spectral density at frequencies at, interpolated log-log."""
    floor = 1e-300
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(values, floor))))


def oscillator_sources(folder, coefficients, frequency_hz, phases, weights):
    """Phase-derivative noise of each device in (rad/s)^2/Hz, its fast part and its slow spectrum.

    At each bias point the three outputs give |a_p|^2, |a_n|^2 and
    |a_p - a_n|^2 of every device, hence its current into each tank node and
    their correlation. The sensitivities are h_p(phase) and
    h_n(phase) = h_p(phase + pi) of the symmetric pair. The noise at the
    oscillation frequency is taken as white and adds as the mean square of the
    weighted current over the cycle. What a device has at low frequency beyond
    that level (flicker, and thermal noise behind slow nodes) moves slowly
    against the cycle, so only its weighted mean over the cycle counts.
    .noise gives no sign, so each device is taken to drive each tank node
    with one sign over the whole cycle, and the two nodes with the sign of
    their low-frequency correlation summed over the cycle.
    """
    fast = {}
    slow_p = {}
    slow_n = {}
    slow_cross = {}
    grid = None
    for index, (phase, weight) in enumerate(zip(phases, weights)):
        weight_p = isf.fourier_value(coefficients, phase)
        weight_n = isf.fourier_value(coefficients, phase + np.pi)
        spectra = {output: device_spectra(folder / f"phase{index}_{output}.raw", output)
                   for output in ("p", "n", "d")}
        frequency = spectra["p"][0]
        if grid is None:
            grid = frequency
        elif not np.array_equal(grid, frequency):
            raise NoiseError("the bias points were swept over different frequencies")
        for device in spectra["p"][1]:
            if device not in spectra["n"][1] or device not in spectra["d"][1]:
                raise NoiseError(f"{device} is missing from an output at phase {index}")
            plus, minus, apart = (spectra[output][1][device] for output in ("p", "n", "d"))
            cross = 0.5 * (plus + minus - apart)
            at_carrier = [float(interpolate_log(frequency, np.maximum(value, 0.0), frequency_hz))
                          for value in (plus, minus)]
            cross_carrier = float(np.interp(math.log(frequency_hz), np.log(frequency), cross))
            level = (weight_p ** 2 * at_carrier[0] + weight_n ** 2 * at_carrier[1]
                     + 2 * weight_p * weight_n * cross_carrier)
            fast[device] = fast.get(device, 0.0) + weight * max(level, 0.0)
            slow_p.setdefault(device, []).append(weight_p * np.sqrt(np.maximum(plus - at_carrier[0], 0.0)))
            slow_n.setdefault(device, []).append(weight_n * np.sqrt(np.maximum(minus - at_carrier[1], 0.0)))
            slow_cross[device] = slow_cross.get(device, 0.0) + weight * (cross - cross_carrier)
    slow = {}
    for device in slow_p:
        sign = np.where(slow_cross[device] < 0, -1.0, 1.0)
        mean = sum(weight * (plus + sign * minus)
                   for weight, plus, minus in zip(weights, slow_p[device], slow_n[device]))
        slow[device] = mean ** 2
    return grid, fast, slow


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_sources(header, netlist, folder, corner, band, vtune, icp):
    """Noise sources of the loop at one corner, band and lock VTUNE, for jitter().

    ngspice runs through the given header and netlist in folder. corner is a
    name from base.kit.CORNERS or a dict with vdd and temp. icp is the pump
    code. Every value is plain JSON.
    """
    if isinstance(corner, str):
        if corner not in kit.CORNERS:
            raise NoiseError(f"unknown corner {corner!r}")
        corner = dict(kit.CORNERS[corner], name=corner)
    if not isinstance(corner, dict) or "temp" not in corner or "vdd" not in corner:
        raise NoiseError("corner must be a known name or a dict with vdd and temp")
    try:
        band, icp = operator.index(band), operator.index(icp)
    except TypeError:
        raise NoiseError(f"band {band!r} and pump code {icp!r} must be integers") from None
    if not 0 <= band <= 127:
        raise NoiseError(f"band {band} is not a code in 0..127")
    if not 1 <= icp <= 63:
        raise NoiseError(f"pump code {icp} is not in 1..63")
    vtune = float(vtune)
    if not 0.0 < vtune < float(corner["vdd"]):
        raise NoiseError(f"VTUNE {vtune} V is outside the supply")
    for path in (header, netlist):
        if not Path(path).exists():
            raise NoiseError(f"{path} does not exist")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit.bench_cells(folder, netlist, BENCH_CELLS)
    held = coupled_nodes(Path(netlist).read_text())
    probes = ["tp", "tn", *(f"xvco.{node}" for node in held)]
    used = cpu_seconds()

    # kicked transient beside the pump and pfd runs
    times, charges = kick_schedule()
    jobs = {
        "oscillator": oscillator_transient(header, netlist, folder, band, vtune, times, charges, probes),
        "pump": pump_noise(header, netlist, folder, icp, vtune),
        "overlap": pfd_overlap(header, netlist, folder),
    }
    names = {"oscillator": "oscillator_kicks", "pump": "pump_noise", "overlap": "pfd_overlap"}
    with ThreadPoolExecutor(2) as pool:
        futures = {key: pool.submit(simulate, folder / key, names[key], text) for key, text in jobs.items()}
        logs = {key: future.result() for key, future in futures.items()}

    # sensitivity
    time, waves = read_waves(folder / "oscillator" / "waves.txt", probes)
    waves = {name.replace("xvco.", ""): value for name, value in waves.items()}
    difference = waves["tp"] - waves["tn"]
    kicks = isf.extract(time, difference, times, KICK_START - 0.6e-9,
                        SETTLE_CYCLES * PERIOD_GUESS, 0.3 * PERIOD_GUESS)
    sensitivity = isf.fit_sensitivity(kicks["phase"], kicks["shift"], charges, HARMONICS)
    frequency_hz = 1 / kicks["period"]

    # device noise at the bias points
    phases, weights = cycle_phases()
    states = bias_states(time, waves, times[0], ["tp", "tn", *held], phases)
    simulate(folder / "tank", "oscillator_noise",
             oscillator_noise(header, netlist, folder, band, vtune, states, held))
    grid, fast, slow = oscillator_sources(folder / "tank", sensitivity["coefficients"],
                                          frequency_hz, phases, weights)

    # pump
    pump_frequency, pump_power = device_spectra(folder / "pump" / "pump.raw", "pump")
    pump_total = sum(pump_power.values())
    pump_fast = float(interpolate_log(pump_frequency, pump_total, PUMP_FAST_HZ))
    overlap = 0.5 * (printed(logs["overlap"], "overlap_up") + printed(logs["overlap"], "overlap_dn"))
    if not 0 < overlap < PFD_PERIOD / 2:
        raise NoiseError(f"PFD overlap {overlap:.3e} s is out of range")

    used = cpu_seconds() - used
    ranked = sorted(fast, key=fast.get, reverse=True)
    return dict(
        note=NOTE,
        corner=corner.get("name", ""),
        temperature_c=float(corner["temp"]),
        vdd=float(corner["vdd"]),
        band=band,
        vtune=vtune,
        icp_code=icp,
        oscillator=dict(
            frequency_hz=frequency_hz,
            isf=dict(coefficients=[float(value) for value in sensitivity["coefficients"]],
                     rms=isf.rms(sensitivity["coefficients"]),
                     common=sensitivity["common"],
                     misfit=sensitivity["misfit"],
                     kicks=len(times),
                     charge=KICK_CHARGE,
                     crossing_residual=kicks["residual"]),
            held=held,
            fast=float(sum(fast.values())),
            fast_by_device={device: float(fast[device]) for device in ranked[:12]},
            frequency=[float(value) for value in grid],
            slow=[float(value) for value in sum(slow.values())],
        ),
        pump=dict(
            frequency=[float(value) for value in pump_frequency],
            slow=[float(value) for value in np.maximum(pump_total - pump_fast, 0.0)],
            fast=pump_fast,
            overlap_s=overlap,
        ),
        cpu_s=used,
    )


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise NoiseError(f"{name} = {value!r} must be positive")
    return number


def _level(source, name):
    try:
        value = float(source.get("fast"))
    except (TypeError, ValueError):
        raise NoiseError(f"the {name}'s fast noise is missing or garbled") from None
    if not (math.isfinite(value) and value >= 0):
        raise NoiseError(f"the {name}'s fast noise is missing or garbled")
    return value


def _spectrum(source, name):
    try:
        frequency = np.asarray(source.get("frequency", []), dtype=float)
        values = np.asarray(source.get("slow", []), dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"the {name}'s slow noise is garbled") from None
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != values.shape:
        raise NoiseError(f"the {name}'s slow noise is missing or garbled")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise NoiseError(f"the {name}'s slow noise holds a number that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(values < 0):
        raise NoiseError(f"the {name}'s slow noise is garbled")
    return frequency, values


def rms_jitter(frequency_hz, phase_noise_dbc, carrier_hz):
    """RMS jitter (s) of a single-sideband phase noise L(f) in dBc/Hz."""
    frequency = np.asarray(frequency_hz, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or level.shape != frequency.shape:
        raise NoiseError("frequency and phase noise differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(level))):
        raise NoiseError("frequency or phase noise holds a number that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency does not increase")
    carrier = _positive(carrier_hz, "carrier")
    phase_power = 2 * np.trapezoid(10 ** (level / 10), frequency)
    return math.sqrt(phase_power) / (2 * math.pi * carrier)


def jitter(sources, loop, output_hz):
    """Phase noise of each source at one output and the integrated jitter.

    loop = dict(icp=A, kv=Hz/V, filter=values, ratio=32, reference_hz=Hz,
    delay=s). The oscillator runs at OUTPUT_DIVIDER times output_hz, which
    must be ratio times reference_hz.
    """
    if not isinstance(sources, dict) or not isinstance(loop, dict):
        raise NoiseError("sources and loop must be dicts")
    for key in ("oscillator", "pump", "temperature_c"):
        if key not in sources:
            raise NoiseError(f"sources lack {key}")
    missing = [key for key in ("icp", "kv", "filter", "ratio", "reference_hz", "delay") if key not in loop]
    if missing:
        raise NoiseError(f"loop lacks {', '.join(missing)}")
    current = _positive(loop["icp"], "icp")
    gain = _positive(loop["kv"], "kv")
    ratio = _positive(loop["ratio"], "ratio")
    reference = _positive(loop["reference_hz"], "reference_hz")
    delay = float(loop["delay"])
    if not (math.isfinite(delay) and delay >= 0):
        raise NoiseError(f"delay = {loop['delay']!r} must be zero or more")
    try:
        values = loop_filter.check(loop["filter"])
    except ValueError as error:
        raise NoiseError(str(error)) from None
    output = _positive(output_hz, "output_hz")
    carrier = OUTPUT_DIVIDER * output
    if abs(carrier - ratio * reference) > 1e-6 * carrier:
        raise NoiseError(f"an output of {output / 1e9:.4f} GHz is not {ratio:g} x "
                         f"{reference / 1e6:.3f} MHz / {OUTPUT_DIVIDER}")
    oscillator = sources["oscillator"]
    measured = _positive(oscillator.get("frequency_hz"), "oscillator frequency")
    if abs(measured - carrier) > 0.03 * carrier:
        raise NoiseError(f"the sources were taken at {measured / 1e9:.3f} GHz, "
                         f"not near {carrier / 1e9:.3f} GHz")
    oscillator_fast = _level(oscillator, "oscillator")
    slow_frequency, slow = _spectrum(oscillator, "oscillator")
    pump = sources["pump"]
    pump_fast = _level(pump, "pump")
    pump_frequency, pump_slow = _spectrum(pump, "pump")
    overlap = _positive(pump.get("overlap_s"), "overlap_s")
    kelvin = float(sources["temperature_c"]) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise NoiseError("temperature is garbled")

    frequency = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), GRID_POINTS)
    s = 2j * np.pi * frequency
    impedance = loop_filter.transimpedance(frequency, values)
    forward = current * gain * impedance / (ratio * s) * np.exp(-s * delay)
    error = 1 / (1 + forward)
    tune_to_phase = np.abs(2 * np.pi * gain / s * error) ** 2

    # each source as oscillator phase, rad^2/Hz single-sided
    offset = 2 * np.pi * frequency
    oscillator_phase = (oscillator_fast + interpolate_log(slow_frequency, slow, frequency)) / offset ** 2
    duty = overlap * reference
    pump_current = duty * pump_fast + duty ** 2 * interpolate_log(pump_frequency, pump_slow, frequency)
    zero_branch = values["r2"] + 1 / (s * values["c2"])
    r2_current = 4 * BOLTZMANN * kelvin * values["r2"] / np.abs(zero_branch) ** 2
    node_vcp = 1 / (s * values["c1"] + 1 / zero_branch)
    node_vtune = 1 / (s * (values["c3"] + values["load"]))
    r3_voltage = 4 * BOLTZMANN * kelvin * values["r3"] * np.abs(
        node_vtune / (node_vcp + values["r3"] + node_vtune)) ** 2
    reference_phase = 2 * 10 ** (REFERENCE_DBC / 10)
    phases = {
        "oscillator": oscillator_phase * np.abs(error) ** 2,
        "pump": pump_current * np.abs(impedance) ** 2 * tune_to_phase,
        "filter_r2": r2_current * np.abs(impedance) ** 2 * tune_to_phase,
        "filter_r3": r3_voltage * tune_to_phase,
        "reference": reference_phase * ratio ** 2 * np.abs(forward * error) ** 2,
    }

    # at the output, after the divider
    dbc = {name: 10 * np.log10(value / OUTPUT_DIVIDER ** 2 / 2) for name, value in phases.items()}
    dbc["total"] = 10 * np.log10(sum(phases.values()) / OUTPUT_DIVIDER ** 2 / 2)
    by_source = {name: rms_jitter(frequency, dbc[name], output) for name in phases}
    return dict(
        jitter_s=rms_jitter(frequency, dbc["total"], output),
        by_source=by_source,
        frequency_hz=frequency,
        phase_noise_dbc=dbc,
        note=NOTE,
    )


def standalone_loop(current, kv, reference_hz, delay):
    """Loop values for runs outside the model, with the filter's starting set."""
    from model import linear

    return dict(icp=current, kv=kv, ratio=32, reference_hz=reference_hz, delay=delay,
                filter=dict(linear.FILTER, load=linear.VARACTOR_LOAD))


def arguments(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True, help="lock VTUNE at that band (V)")
    parser.add_argument("--icp", type=int, required=True, help="pump code after trim")
    parser.add_argument("--current", type=float, help="pump current (A), by default 10 uA a code")
    parser.add_argument("--kv", type=float, required=True, help="local oscillator gain (Hz/V)")
    parser.add_argument("--reference-hz", type=float, default=200e6)
    parser.add_argument("--delay", type=float, default=0.5e-9)
    parser.add_argument("--save", help="write the sources as JSON")
    return parser.parse_args(argv)


def run_corner(args):
    """measure_sources at the corner of $SIGNOFF_CORNER in its own folder."""
    corner = kit.corner_from_env()
    folder = Path(os.environ.get("SIGNOFF_DIR", kit.ROOT / "build" / "noise" /
                                 f"{corner['name']}_band{args.band}"))
    header, netlist = kit.prepare(folder, corner)
    sources = measure_sources(header, netlist, folder, corner, args.band, args.vtune, args.icp)
    if args.save:
        Path(args.save).write_text(json.dumps(sources, indent=1) + "\n")
    current = args.current if args.current else args.icp * 10e-6
    loop = standalone_loop(current, args.kv, args.reference_hz, args.delay)
    return sources, loop


def main(argv=None):
    args = arguments(argv)
    try:
        sources, loop = run_corner(args)
    except (NoiseError, isf.IsfError, RuntimeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    output = args.reference_hz * 32 / OUTPUT_DIVIDER
    result = jitter(sources, loop, output)
    oscillator = sources["oscillator"]
    print(f"note: {NOTE}")
    print(f"note: {sources['corner']}, band {args.band}, VTUNE {args.vtune:.4f} V, oscillator "
          f"{oscillator['frequency_hz'] / 1e9:.4f} GHz, ISF rms {oscillator['isf']['rms']:.3e} rad/C, "
          f"PFD overlap {sources['pump']['overlap_s'] * 1e12:.0f} ps, "
          f"measure_sources {sources['cpu_s']:.1f} CPU s")
    slow_frequency, slow = _spectrum(oscillator, "oscillator")
    fast = oscillator["fast"]
    at_1mhz = fast + float(interpolate_log(slow_frequency, slow, 1e6))
    free = 10 * math.log10(at_1mhz / (2 * math.pi * 1e6) ** 2 / 2)
    fine = np.logspace(3, 9, 601)
    above = fine[interpolate_log(slow_frequency, slow, fine) > fast]
    corner = f"{above.max() / 1e3:.0f} kHz" if above.size else "below 1 kHz"
    print(f"note: free-running oscillator {free:.1f} dBc/Hz at 1 MHz, its 1/f^3 part above "
          f"its 1/f^2 part up to {corner}")
    print(f"note: jitter at {output / 1e9:.3f} GHz by source, " + ", ".join(
        f"{name} {value * 1e15:.0f} fs" for name, value in result["by_source"].items()))
    print(f"jitter_ps = {result['jitter_s'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
