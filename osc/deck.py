"""Deck of one oscillator point: a band code and a forced VTUNE at one corner."""

import re
from pathlib import Path

# 5 ps is only about 30 steps a cycle, which is fine because the bench takes
# the trapezoidal lag out of every frequency (measure.trap_corrected)
STEP = 5e-12
# With the tank started 20 mV off balance a side (the coil then carries about
# 20 mA at t = 0) the 1 to 3 ns window read every figure of bench osc, at the
# three corners and their three temperatures, within 1.4 MHz, 1.2 mV of tail
# and VBC, 0.02 of gain spread, 4.3 mV of drift margin and 2% of overlap of
# the 2 to 4 ns window from a 10 mV start, for about 8% less CPU time in all
# (four points of band 127 at 0.3 V still ran again at twice the length).
STOP = 3e-9
WINDOW = 2e-9
CODE_BITS = 7

# the print step sets ngspice's first time step and nothing after it, so a
# point that stops at its first time point is rerun once with this one
RERUN_PRINT_STEP = 2e-12
FIRST_POINT = 1e-12

# probes inside the oscillator, as drawn in spice/vco.sp
TAIL_DRAIN = "xvco.e"
BASES = (("xvco.b1", "tp"), ("xvco.b2", "tn"))

SIGNALS = ["v(tp)", "v(tn)", f"v({TAIL_DRAIN})"] + [f"v({base})" for base, _ in BASES] + \
    ["v(ip)", "v(in)"]
BENCH_CELLS = {"sg13g2_tiehi", "sg13g2_tielo"}


def ps(value):
    return f"{value * 1e12:.2f}p"


def ns(value):
    return f"{value * 1e9:.4f}n"


def band_nets(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"band code {code} is outside 0 to {2 ** CODE_BITS - 1}")
    return ["one" if (code >> bit) & 1 else "zero" for bit in reversed(range(CODE_BITS))]


def point(header, netlist, cells, code, vtune, stop=STOP, step=STEP, print_step=None):
    """Oscillator with bias, filter and iqdiv at one band code and VTUNE."""
    lines = [
        f"oscillator at band {code} and VTUNE {vtune:.4f} V, loaded by iqdiv",
        f".include {Path(header)}",
        f".include {Path(netlist)}",
        f".include {Path(cells)}",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* band code and enables from tie cells",
        "xtiehi one vdd 0 sg13g2_tiehi",
        "xtielo zero vdd 0 sg13g2_tielo",
        "",
        "* VTUNE forced through the filter, 1 kohm for the force switch and ladder tap",
        f"vforce force 0 {vtune:.4f}",
        "rforce force vcp 1k",
        "xlpf vcp vtune 0 lpf",
        "",
        "xbias one ibcp ibcml ibvco ibbuf vdd 0 bias",
        "xvco tp tn vtune " + " ".join(band_nets(code)) + " one ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        "xiqdiv tp tn ip in qp qn ck0_p ck0_n ck90_p ck90_n ibcml ibbuf vdd 0 iqdiv",
        "",
        "* iqdiv outputs: wire and the div2 clock gates, strobe-path estimate",
        "cl_ip ip 0 25f",
        "cl_in in 0 25f",
        "cl_qp qp 0 25f",
        "cl_qn qn 0 25f",
        "cl_ck0p ck0_p 0 55f",
        "cl_ck0n ck0_n 0 55f",
        "cl_ck90p ck90_p 0 55f",
        "cl_ck90n ck90_n 0 55f",
        "",
        "* estimated wire loads as in pll_core",
        "cw_tp tp 0 10f",
        "cw_tn tn 0 10f",
        "cw_vcp vcp 0 10f",
        "cw_vtune vtune 0 20f",
        "cw_ibcml ibcml 0 30f",
        "cw_ibvco ibvco 0 20f",
        "cw_ibbuf ibbuf 0 20f",
        "",
        "* start off the balanced point, near the running swing",
        ".ic v(tp)={vdd+0.02} v(tn)={vdd-0.02}",
        ".ic v(ip)={vdd-0.2} v(in)={vdd-0.4} v(qp)={vdd-0.2} v(qn)={vdd-0.4}",
        "* straight to gmin stepping, since the plain newton start never converges on this deck",
        ".options method=trap reltol=1e-3 noopiter",
        ".control",
        "save " + " ".join(SIGNALS),
        f"tran {ps(print_step or step)} {ns(stop)} 0 {ps(step)}",
        "wrdata waves.txt " + " ".join(SIGNALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def failed_at_first_point(log):
    """True when ngspice gave up before its first time point (rfmode=1 varactor at some exact biases)."""
    found = re.findall(r"Timestep too small; time = (\S+?),", log)
    if not found:
        return False
    try:
        return float(found[0]) < FIRST_POINT
    except ValueError:
        return False
