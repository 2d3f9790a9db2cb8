"""Deck text for the whole-loop runs of benches loop and spur, and the reference buffer's delay."""

import numpy as np

from base import kit, measure

REFERENCE_HZ = 200e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 32
EDGE = 50e-12

FINISH_AFTER = 0.4e-9

# spice/lpf.sp as drawn, and the varactor's load on VTUNE
FILTER = dict(r2=20e3, c2=24e-12, c1=0.77e-12, r3=2.5e3, c3=0.1e-12)
VARACTOR_LOAD = 0.15e-12

# wrdata's default six digits give two steps under 0.1 ps apart the same time
CONTROL = [".control", "set numdgt=12"]

CODE_NETS = ([f"band{bit}" for bit in reversed(range(7))] +
             [f"icp{bit}" for bit in reversed(range(6))])
COUNT_NETS = [f"q{bit}" for bit in reversed(range(14))]


def ns(value):
    return f"{value * 1e9:.5f}n"


def ps(value):
    return f"{value * 1e12:.2f}p"


def tie_lines(prefix, value, width):
    lines = []
    for bit in reversed(range(width)):
        cell = "sg13g2_tiehi" if (value >> bit) & 1 else "sg13g2_tielo"
        lines.append(f"xtie_{prefix}{bit} {prefix}{bit} vdd 0 {cell}")
    return lines


BENCH_CELLS = {"sg13g2_dfrbp_2", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_buf_1"}


def includes(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {kit.Path(netlist).parent / 'bench_cells.spice'}",
        f".include {kit.ROOT / 'spice' / 'pll_core.sp'}",
        f".include {kit.ROOT / 'benches' / 'lib' / 'strobe_load.sp'}",
    ]


def reference_lines(first_edge):
    high = PERIOD / 2 - EDGE
    return [
        "* reference through its source impedance",
        f"vref refsource 0 pulse(0 {{vdd}} {ns(first_edge)} 50p 50p {ns(high)} {ns(PERIOD)})",
        "rref refsource ref 50",
    ]


def release_lines(release):
    return [
        "* VTUNE forced and the pump parked until the sequencer's buffer releases FRC",
        f"vforce force_source 0 pulse({{vdd}} 0 {ns(release)} 50p 50p 1 2)",
        "rforce force_source force_in 1k",
        "xforce frc force_in vdd 0 sg13g2_buf_1",
    ]


def preset_lines(preset):
    return [
        "* preset codes from tie cells",
        *tie_lines("band", preset["band"], 7),
        *tie_lines("icp", preset["icp"], 6),
        "xtie_encp en_cp vdd 0 sg13g2_tiehi",
        "xtie_fsel1 fsel1 vdd 0 sg13g2_tielo",
        "xtie_fsel0 fsel0 vdd 0 sg13g2_tielo",
        "xtie_enbias en_bias vdd 0 sg13g2_tiehi",
        "xtie_envco en_vco vdd 0 sg13g2_tiehi",
        "xtie_gate gate vdd 0 sg13g2_tielo",
        "xtie_clr clr vdd 0 sg13g2_tiehi",
    ]


def oscillator_fit(header, netlist, band, vtune, stop, step):
    """Oscillator with its real loads at one band and VTUNE, for the fit."""
    lines = [
        "oscillator with its divider and strobe loads at one band and VTUNE",
        *includes(header, netlist),
        "",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "",
        "* VTUNE through the loop filter, so the varactor sees the loop's own",
        "* ripple impedance; 1 kohm stands for the force switch and ladder tap",
        f"vtune_source tune_source 0 {vtune:.5f}",
        "rtune tune_source vcp 1k",
        "xlpf vcp vtune 0 lpf",
        "",
        *tie_lines("band", band, 7),
        "xtie_en en vdd 0 sg13g2_tiehi",
        "",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        "xvco tp tn vtune " + " ".join(CODE_NETS[:7]) + " en ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        "xiqdiv tp tn ip in qp qn ck0_p ck0_n ck90_p ck90_n ibcml ibbuf vdd 0 iqdiv",
        "xdivq qp qn d2p d2n ibcml vdd 0 div2",
        "xdivi ip in dump dumn ibcml vdd 0 div2",
        "xtspc d2p d2n f800 vdd 0 tspc",
        "xtspcdummy dump dumn f800dummy vdd 0 tspc",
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
        "cw_vcp vcp 0 10f",
        "cw_vtune vtune 0 20f",
        "",
        "* the operating point needs the filter nodes near the forced value",
        f".ic v(vcp)={vtune:.5f} v(xlpf.nz)={vtune:.5f} v(vtune)={vtune:.5f}",
        "* start from a small tank imbalance",
        ".ic v(tp)={vdd+0.01} v(tn)={vdd-0.01}",
        "* start the divider latches off their balanced point",
        ".ic v(ip)={vdd-0.2} v(in)={vdd-0.4} v(qp)={vdd-0.2} v(qn)={vdd-0.4}",
        ".ic v(d2p)={vdd-0.1} v(d2n)={vdd-0.3} v(dump)={vdd-0.1} v(dumn)={vdd-0.3}",
        ".options method=trap reltol=1e-3",
        *CONTROL,
        "save v(tp) v(tn) v(vtune)",
        f"tran {ps(step)} {ns(stop)} 0 {ps(step)}",
        "wrdata waves.txt v(tp) v(tn) v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def refbuf_delay(header, netlist):
    """REF to REFCK delay of refbuf driving the pfd, for placing REF edges."""
    lines = [
        "reference buffer delay into the phase detector",
        *includes(header, netlist),
        "",
        "vdd vdd 0 {vdd}",
        *reference_lines(2e-9),
        "xtie_fdiv fdiv vdd 0 sg13g2_tielo",
        "xrefbuf ref refck lclk vdd 0 refbuf",
        "xpfd refck fdiv up upb dn dnb vdd 0 pfd",
        "cw_refck refck 0 10f",
        "cw_lclk lclk 0 30f",
        ".options method=trap reltol=1e-3",
        *CONTROL,
        "save v(ref) v(refck)",
        "tran 2p 14n 0 5p",
        "wrdata waves.txt v(ref) v(refck)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_loop(header, netlist, preset, vdd, lock_voltage, first_error, buffer_delay,
                    cycles, step, save):
    """Whole transistor deck started in lock.

    VTUNE, VCP and the C2 node start at the lock voltage with FRC low and the
    pfd reset. A first pass with REF low runs to
    the first FDIV rising edge. The second pass repeats the start with REF
    edges from first_error (FDIV minus REFCK) after that edge on, for the
    counted cycles. The oscillator's start pushes charge into VTUNE through
    the varactor, so the second pass starts VTUNE and VCP lower by the level
    that charge gave them in the first pass.
    """
    half = vdd / 2
    vcp_load = FILTER["c1"] + 10e-15
    vtune_load = FILTER["c3"] + VARACTOR_LOAD + 20e-15
    lines = [
        "whole loop on transistors started in lock",
        *includes(header, netlist),
        "",
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        "",
        *reference_lines(1.0),
        "",
        *preset_lines(preset),
        "xtie_frc frc vdd 0 sg13g2_tielo",
        "",
        "xcore ref ck0_p ck0_n ck90_p ck90_n lclk fdivl " + " ".join(CODE_NETS) +
        " frc fsel1 fsel0 en_bias en_vco en_cp gate clr " + " ".join(COUNT_NETS) + " vdd 0 pll_core",
        "",
        "* strobe-path loads and the logic's clock pins",
        "xload0p ck0_p vddl 0 strobe_load",
        "xload0n ck0_n vddl 0 strobe_load",
        "xload90p ck90_p vddl 0 strobe_load",
        "xload90n ck90_n vddl 0 strobe_load",
        "cw_lclk lclk 0 30f",
        "cw_fdivl fdivl 0 20f",
        "",
        "* filter nodes at the lock voltage; the pump's 1 us copy of VCP follows at the",
        "* operating point, and forcing it too leaves the replica amplifier no solution",
        f".param filter_start={lock_voltage:.5f}",
        ".ic v(xcore.vtune)={filter_start} v(xcore.vcp)={filter_start}",
        f".ic v(xcore.xlpf.nz)={lock_voltage:.5f}",
        "* pfd flops reset through both latches of the kit cell, because a flop whose",
        "* clock is high at the operating point keeps its master's state whatever Q starts at",
        *[f".ic v(xcore.xpfd.{flop}.net4)=0 v(xcore.xpfd.{flop}.net6)={{vdd}} "
          f"v(xcore.xpfd.{flop}.net5)=0 v(xcore.xpfd.{flop}.net2)={{vdd}}" for flop in ("xupff", "xdnff")],
        "* feedback counter held at state 11 in both latches of each flop, because its",
        "* operating point otherwise follows the filter's start, and at ss_1v14_125c the",
        "* second pass began one count later than the first, which put its first FDIV",
        "* edge 1.23 ns early against the reference placed from the first pass",
        *[f".ic v(xcore.xdiv4.{flop}.net4)={{vdd}} v(xcore.xdiv4.{flop}.net6)=0 "
          f"v(xcore.xdiv4.{flop}.net5)={{vdd}} v(xcore.xdiv4.{flop}.net2)=0" for flop in ("xfirst", "xsecond")],
        "* start from a small tank imbalance",
        ".ic v(xcore.tp)={vdd+0.01} v(xcore.tn)={vdd-0.01}",
        "* kick the divider latches off their balanced point with 5 fC each; an .ic on",
        "* their outputs charges the tspc and buffer coupling capacitors off their running",
        "* level, and the chain's delay then settles by 9 ps over 8 ns at ss_1v14_125c",
        *[f"ikick_{node} 0 xcore.{node} pulse(0 0.5m 2p 2p 2p 10p 1)" for node in ("ip", "d2p", "dump")],
        ".options method=trap reltol=1e-3",
        *CONTROL,
        f"save {' '.join(save)}",
        "",
        "* first pass up to the first FDIV rising edge",
        f"stop when v(xcore.fdiv) < {half:.4f}",
        f"tran {ps(step)} {ns(3 * PERIOD)} 0 {ps(step)}",
        "delete all",
        f"stop when v(xcore.fdiv) > {half:.4f}",
        "resume",
        "delete all",
        f"meas tran divider_first when v(xcore.fdiv)={half:.4f} rise=1",
        "let level_from = divider_first - 1e-9",
        "meas tran vcp_end avg v(xcore.vcp) from=$&level_from to=$&divider_first",
        "meas tran vtune_end avg v(xcore.vtune) from=$&level_from to=$&divider_first",
        f"let kick = ({vcp_load:.4e} * (vcp_end - {lock_voltage:.5f}) + {vtune_load:.4e} * "
        f"(vtune_end - {lock_voltage:.5f})) / {vcp_load + vtune_load:.4e}",
        f"let start_level = {lock_voltage:.5f} - kick",
        f"let first_edge = divider_first - {first_error + buffer_delay:.5e}",
        f"let finish = first_edge + {cycles * PERIOD + buffer_delay + FINISH_AFTER:.5e}",
        "echo start: divider_first $&divider_first vcp_end $&vcp_end vtune_end $&vtune_end "
        "start_level $&start_level first_edge $&first_edge finish $&finish",
        "",
        "* second pass from the start with the reference",
        "alterparam filter_start = $&start_level",
        "reset",
        f"alter @vref[pulse] = [ 0 {vdd} $&first_edge 50p 50p {ns(PERIOD / 2 - EDGE)} {ns(PERIOD)} ]",
        f"tran {ps(step)} $&finish 0 {ps(step)}",
        f"wrdata waves.txt {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_loop(header, netlist, preset, fit, vtune, first_fdiv_edge, applied_error,
                  stop, step, save, filter_start=None, noopiter=False):
    """Transistor refbuf, pfd, cp, lpf and bias around a behavioural oscillator
    and divider chain fitted at the corner.

    fit lists (VTUNE, frequency) points of the oscillator with its real loads,
    joined piecewise linearly and extended linearly past both ends. The
    behavioural chain divides the oscillator phase by exactly 32 and makes
    FDIV with the edge rate of the div4 output buffer. filter_start, when
    given, starts the C2 node there and VCP and VTUNE at the forced vtune,
    and noopiter goes straight to gmin stepping for the operating point.
    """
    voltages = [point[0] for point in fit]
    frequencies = [point[1] for point in fit]
    frequency_at_preset = float(np.interp(vtune, voltages, frequencies))
    table = ", ".join(f"{v:.4f}, {f / RATIO:.6e}" for v, f in fit)
    phase_start = 0.25 - first_fdiv_edge * frequency_at_preset / RATIO
    first_ref = first_fdiv_edge + applied_error
    release = first_ref + 1.5e-9
    lines = [
        "loop with a behavioural oscillator and dividers fitted at the corner",
        *includes(header, netlist),
        "",
        "vdd vdd 0 {vdd}",
        "",
        *reference_lines(first_ref),
        "",
        *preset_lines(preset),
        "",
        *release_lines(release),
        "",
        "xrefbuf ref refck lclk vdd 0 refbuf",
        "xpfd refck fdiv up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vcp " + " ".join(CODE_NETS[7:]) + " frc fsel1 fsel0 en_cp ibcp vdd 0 cp",
        "xlpf vcp vtune 0 lpf",
        "xbias en_bias ibcp ibcml ibvco ibbuf vdd 0 bias",
        "",
        "* behavioural oscillator: phase in feedback cycles",
        f"btheta 0 theta i=pwl(v(vtune), {table})",
        "ctheta theta 0 1",
        "cvaractor vtune 0 0.15p",
        "* behavioural divider output, about 30 ps edges",
        "bfdiv fdiv_source 0 v={vdd/2*(1+tanh(58*sin(2*pi*v(theta)-pi/2)))}",
        "rfdiv fdiv_source fdiv 100",
        "",
        "* estimated wire loads as in pll_core",
        "cw_fdiv fdiv 0 10f",
        "cw_refck refck 0 10f",
        "cw_up up 0 5f",
        "cw_upb upb 0 5f",
        "cw_dn dn 0 5f",
        "cw_dnb dnb 0 5f",
        "cw_vcp vcp 0 10f",
        "cw_vtune vtune 0 20f",
        "cw_ibcp ibcp 0 20f",
        "cw_lclk lclk 0 30f",
        "",
        f".ic v(theta)={phase_start:.9f}",
        *([f".ic v(xlpf.nz)={filter_start:.5f} v(vcp)={vtune:.5f} v(vtune)={vtune:.5f}"]
          if filter_start is not None else []),
        ".options method=trap reltol=1e-3" + (" noopiter" if noopiter else ""),
        *CONTROL,
        f"save {' '.join(save)}",
        f"tran 2p {ns(stop)} 0 {step * 1e12:.1f}p",
        f"wrdata waves.txt {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release


def measure_refbuf_delay(folder, header, netlist, vdd):
    waves, _ = kit.simulate(folder / "refbuf_delay", refbuf_delay(header, netlist))
    time, wave = measure.load(waves, ["v(ref)", "v(refck)"])
    inputs = measure.edges(time, wave["v(ref)"], vdd / 2, name="REF")
    outputs = measure.edges(time, wave["v(refck)"], vdd / 2, name="REFCK")
    if inputs.size < 2 or outputs.size < inputs.size:
        raise measure.MeasurementError("refbuf did not pass the reference edges")
    delays = outputs[:inputs.size] - inputs
    if np.any(delays <= 0) or np.any(delays > 1e-9):
        raise measure.MeasurementError(f"refbuf delays {delays} are out of range")
    # the source's delay counts from the start of its 50 ps ramp
    return float(delays.mean()) + EDGE / 2
