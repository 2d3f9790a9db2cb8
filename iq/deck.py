"""Deck text of the quadrature benches iqdiv and iq."""

from pathlib import Path

from iq.measure import PHASES
from base import kit

CODE_BITS = 7
TANK_SOURCE_OHMS = 180
# open-circuit swing a side; the pins then see about what the oscillator gives them at tt
TANK_AMPLITUDE = 0.28

SIGNALS = ["tp", "tn", "ip", "in", "qp", "qn", *PHASES]
BENCH_CELLS = {"sg13g2_dfrbp_2", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_inv_2"}
PROJECT_BLOCKS = ["bias", "div2", "tspc"]
KICKED = ["ip", "d2p", "dump"]

# Every node gets a 10 Gohm path to ground and the transient operating point
# is held to 2 ns of 10 ps steps. Without the first, some runs stop at their
# first time point (mismatch samples of the oscillator deck on an HBT, the
# extracted iqdiv at ss and -40 C on a buffer gate). Without the second, the
# default transient operating point (10 us of 100 ns steps) runs for half an hour.
SHUNT = "rshunt=1e10"
OPTRAN = "optran 1 1 1 10p 2n 0"
KICK_AMPS = "0.5m"
KICK_WIDTH = "10p"
RELTOL = "1e-3"


def ps(value):
    return f"{value * 1e12:.3f}p"


def ns(value):
    return f"{value * 1e9:.5f}n"


def band_lines(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"band code {code} is outside 0 to {2 ** CODE_BITS - 1}")
    lines = []
    for bit in reversed(range(CODE_BITS)):
        cell = "sg13g2_tiehi" if (code >> bit) & 1 else "sg13g2_tielo"
        lines.append(f"xtie_band{bit} band{bit} vdd 0 {cell}")
    return lines


def includes(header, netlist, cells, blocks=()):
    lines = [f".include {Path(header)}", f".include {Path(netlist)}", f".include {Path(cells)}"]
    lines += [f".include {kit.ROOT / 'spice' / (block + '.sp')}" for block in blocks]
    lines.append(f".include {kit.ROOT / 'benches' / 'lib' / 'strobe_load.sp'}")
    return lines


def load_lines():
    return [
        "* next dividers, Q used and I as a dummy, each with its tspc",
        "xdivq qp qn d2p d2n ibcml vdd 0 div2",
        "xdivi ip in dump dumn ibcml vdd 0 div2",
        "xtspc d2p d2n f800 vdd 0 tspc",
        "xtspcdummy dump dumn f800dummy vdd 0 tspc",
        "",
        "* strobe path on every output, its flip-flops on their own supply",
        "xload0p ck0_p vddl 0 strobe_load",
        "xload0n ck0_n vddl 0 strobe_load",
        "xload90p ck90_p vddl 0 strobe_load",
        "xload90n ck90_n vddl 0 strobe_load",
        "",
        "* estimated wire loads as in pll_core",
        "cw_tp tp 0 10f",
        "cw_tn tn 0 10f",
        "cw_ip ip 0 5f",
        "cw_in in 0 5f",
        "cw_qp qp 0 5f",
        "cw_qn qn 0 5f",
        "cw_d2p d2p 0 5f",
        "cw_d2n d2n 0 5f",
        "cw_dump dump 0 5f",
        "cw_dumn dumn 0 5f",
        "cw_f800 f800 0 10f",
        "cw_ibcml ibcml 0 30f",
        "cw_ibbuf ibbuf 0 20f",
    ]


def kick_lines():
    return [
        "* a noiseless run never leaves the latches' balanced point, so each divider",
        "* gets about 6 fC into one output at the start; an .ic there would also charge the",
        "* buffers' coupling capacitors off their running level, which takes ns to recover",
        *[f"ikick_{node} 0 {node} pulse(0 {KICK_AMPS} 2p 2p 2p {KICK_WIDTH} 1)" for node in KICKED],
    ]


def control_lines(stop, step, save_from, *first):
    return [
        ".control",
        "set numdgt=12",
        *first,
        "save " + " ".join(f"v({name})" for name in SIGNALS),
        f"tran {ps(step)} {ns(stop)} {ns(save_from)} {ps(step)}",
        "wrdata waves.txt " + " ".join(f"v({name})" for name in SIGNALS),
        ".endc",
        ".end",
    ]


def block(header, netlist, cells, frequency, stop, step, save_from):
    """iqdiv alone, clocked from sine tank halves through the tank's source impedance."""
    lines = [
        f"iqdiv at {frequency / 1e9:.3f} GHz from a sine tank through {TANK_SOURCE_OHMS} ohm a side",
        *includes(header, netlist, cells, PROJECT_BLOCKS),
        "",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "",
        "* tank halves, each through half the tank's parallel loss",
        f"vtank_p tank_p 0 sin({{vdd}} {TANK_AMPLITUDE} {frequency:.6e} 0 0 0)",
        f"vtank_n tank_n 0 sin({{vdd}} {TANK_AMPLITUDE} {frequency:.6e} 0 0 180)",
        f"rtank_p tank_p tp {TANK_SOURCE_OHMS}",
        f"rtank_n tank_n tn {TANK_SOURCE_OHMS}",
        "",
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        "xiqdiv tp tn ip in qp qn ck0_p ck0_n ck90_p ck90_n ibcml ibbuf vdd 0 iqdiv",
        "",
        *load_lines(),
        "",
        *kick_lines(),
        f".options method=trap reltol={RELTOL} {SHUNT}",
        *control_lines(stop, step, save_from, OPTRAN),
    ]
    return "\n".join(lines) + "\n"


def oscillator(header, netlist, cells, band, vtune, stop, step, save_from, tank_start, nodeset=None):
    """iqdiv clocked by the transistor oscillator at one band and forced VTUNE.

    With stop None the deck only writes its operating point to op.txt. With
    nodeset, a {node: volts} guess, the operating point starts from plain
    newton iterations there.
    """
    lines = [
        f"iqdiv on the oscillator at band {band} and VTUNE {vtune:.4f} V",
        *includes(header, netlist, cells),
        "",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "",
        "* VTUNE forced through the filter, 1 kohm for the force switch and ladder tap",
        f"vtune_source tune_source 0 {vtune:.5f}",
        "rtune tune_source vcp 1k",
        "xlpf vcp vtune 0 lpf",
        "cw_vcp vcp 0 10f",
        "cw_vtune vtune 0 20f",
        "",
        *band_lines(band),
        "xtie_en en vdd 0 sg13g2_tiehi",
        "",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        "xvco tp tn vtune " + " ".join(f"band{bit}" for bit in reversed(range(CODE_BITS))) +
        " en ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        "xiqdiv tp tn ip in qp qn ck0_p ck0_n ck90_p ck90_n ibcml ibbuf vdd 0 iqdiv",
        "cw_ibvco ibvco 0 20f",
        "",
        *load_lines(),
        "",
    ]
    if stop is None:
        lines += [
            "* straight to gmin stepping, since the plain newton start does not converge on this deck",
            f".options reltol={RELTOL} noopiter {SHUNT}",
            ".control",
            OPTRAN,
            "op",
            "print all > op.txt",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    started = {"vcp", "xlpf.nz", "vtune", "tp", "tn"}
    if nodeset:
        guess = [f"v({node})={value:.6g}" for node, value in sorted(nodeset.items()) if node not in started]
        lines += ["* operating point of the same deck without mismatch, as the first guess"]
        lines += [".nodeset " + " ".join(guess[k:k + 6]) for k in range(0, len(guess), 6)]
    lines += [
        f".ic v(vcp)={vtune:.5f} v(xlpf.nz)={vtune:.5f} v(vtune)={vtune:.5f}",
        "* the tank starts near its running swing, since the coil carries",
        "* the .ic difference over its 1.8 ohm as current at t = 0",
        f".ic v(tp)={{vdd+{tank_start}}} v(tn)={{vdd-{tank_start}}}",
        *kick_lines(),
    ]
    if nodeset:
        lines += [f".options method=trap reltol={RELTOL} {SHUNT}"]
    else:
        lines += ["* straight to gmin stepping, since the plain newton start does not converge on this deck",
                  f".options method=trap reltol={RELTOL} noopiter {SHUNT}"]
    lines += control_lines(stop, step, save_from, OPTRAN)
    return "\n".join(lines) + "\n"
