"""Deck text of the block benches that the model is fitted to."""

from pathlib import Path


BENCH_CELLS = {"sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_4"}


def includes(header, netlist, folder):
    return [f".include {header}", f".include {netlist}",
            f".include {Path(folder) / 'bench_cells.spice'}"]


def ties(prefix, value, width, high="vdd", low="0"):
    lines = []
    for bit in reversed(range(width)):
        cell = "sg13g2_tiehi" if (value >> bit) & 1 else "sg13g2_tielo"
        lines.append(f"xtie_{prefix}{bit} {prefix}{bit} {high} {low} {cell}")
    return lines


def nets(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def control(end, *lines):
    return [".control", "set noaskquit", *lines, "quit", ".endc", ".end"] if end else list(lines)


def filter_ac(header, netlist, folder):
    """Admittance at VCP and the VCP to VTUNE transfer of lpf, VTUNE unloaded."""
    lines = [
        "loop filter admittance and transfer",
        *includes(header, netlist, folder),
        "vdrive vcp 0 dc {vdd/2} ac 1",
        "xlpf vcp vtune 0 lpf",
        *control(True,
                 "ac dec 10 10k 10g",
                 "let admittance = -i(vdrive)",
                 "wrdata filter_ac.txt real(admittance) imag(admittance) real(v(vtune)) imag(v(vtune))"),
    ]
    return "\n".join(lines) + "\n"


def coil_ac(header, netlist, folder):
    """Differential impedance of the coil at 1 GHz, where its substrate capacitance is negligible."""
    lines = [
        "coil differential inductance",
        *includes(header, netlist, folder),
        "vdd vdd 0 {vdd}",
        "vplus tp 0 dc {vdd} ac 0.5",
        "vminus tn 0 dc {vdd} ac 0.5 180",
        "xcoil tp tn vdd 0 coil",
        *control(True,
                 "ac lin 1 1g 1g",
                 "let impedance = 1 / (-i(vplus))",
                 "let inductance = imag(impedance) / (2 * pi * 1e9)",
                 "print inductance"),
    ]
    return "\n".join(lines) + "\n"


def varactor_ac(header, netlist, folder, band):
    """Capacitance that the oscillator puts on VTUNE at VDD/2, from its operating point."""
    lines = [
        "oscillator load on the control voltage",
        *includes(header, netlist, folder),
        "vdd vdd 0 {vdd}",
        "vdrive vtune 0 dc {vdd/2} ac 1",
        *ties("band", band, 7),
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        f"xvco tp tn vtune {nets('band', 7)} en ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        *control(True,
                 "ac lin 1 10meg 10meg",
                 "let load = imag(-i(vdrive)) / (2 * pi * 1e7)",
                 "print load"),
    ]
    return "\n".join(lines) + "\n"


def pump_head(header, netlist, folder, title):
    return [
        title,
        *includes(header, netlist, folder),
        "vdd vdd 0 {vdd}",
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xtie_high high vdd 0 sg13g2_tiehi",
        "xtie_low low vdd 0 sg13g2_tielo",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        "* steering inputs held on and off through kit inverters",
        "xon on low vdd 0 sg13g2_inv_1",
        "xonb onb high vdd 0 sg13g2_inv_1",
        "xoff off high vdd 0 sg13g2_inv_1",
        "xoffb offb low vdd 0 sg13g2_inv_1",
    ]


def pump_dc(header, netlist, folder, code, vcp_start, vcp_stop, vcp_step):
    """Up current with UP held on, and down current with DN held on, against VCP."""
    lines = [
        *pump_head(header, netlist, folder, "pump currents against vcp"),
        *ties("icp", code, 6),
        "vvcp vcp 0 {vdd/2}",
        f"xcpup on onb off offb vcpup {nets('icp', 6)} low low low en ibcp vdd 0 cp",
        "vup vcp vcpup 0",
        f"xcpdn off offb on onb vcpdn {nets('icp', 6)} low low low en ibcp vdd 0 cp",
        "vdn vcp vcpdn 0",
        *control(True,
                 f"dc vvcp {vcp_start} {vcp_stop} {vcp_step}",
                 "let up = 0 - i(vup)",
                 "let down = i(vdn)",
                 "wrdata pump.txt up down"),
    ]
    return "\n".join(lines) + "\n"


def force_dc(header, netlist, folder, code):
    """VCP of the parked pump forced to each tap, with 10 uA drawn and then fed."""
    lines = pump_head(header, netlist, folder, "force taps of the parked pump")
    lines += ties("icp", code, 6)
    lines += ["* test current in amperes equal to the swept volts", "vsweep sweep 0 dc 0"]
    for select in (0, 1, 2):
        high_bit = "high" if select & 2 else "low"
        low_bit = "high" if select & 1 else "low"
        lines += [
            f"xcp{select} off offb off offb force{select} {nets('icp', 6)} high {high_bit} {low_bit} "
            f"en ibcp vdd 0 cp",
            f"btest{select} 0 force{select} i=v(sweep)",
        ]
    lines += control(True,
                     "dc vsweep -10u 10u 20u",
                     "wrdata force.txt v(force0) v(force1) v(force2)")
    return "\n".join(lines) + "\n"


def oscillator_steps(header, netlist, folder, settings, first, hold, step, temp=None):
    """Oscillator with iqdiv, both div2 and both tspc, stepped through (band, VTUNE) settings.

    The first setting is held for first seconds and every later one for hold.
    The band bits come through kit buffers and VTUNE through 1 kohm. The
    strobe-path loads behind the iqdiv buffers are left out because they
    did not move the tank frequency and cost most of the run.
    """
    times = [0.0]
    for _ in settings[1:]:
        times.append((first if len(times) == 1 else times[-1] + hold))
    edge = 20e-12

    def pwl(values):
        points = [f"0 {values[0]:.4f}"]
        for time, before, after in zip(times[1:], values, values[1:]):
            points.append(f"{time:.6e} {before:.4f} {time + edge:.6e} {after:.4f}")
        return "pwl(" + " ".join(points) + ")"

    vdd_text = "{vdd}"
    band_lines = []
    for bit in reversed(range(7)):
        levels = [float((band >> bit) & 1) for band, _ in settings]
        if all(level == levels[0] for level in levels):
            cell = "sg13g2_tiehi" if levels[0] else "sg13g2_tielo"
            band_lines.append(f"xtie_band{bit} band{bit} vdd 0 {cell}")
        else:
            band_lines.append(f"vband{bit} band_in{bit} 0 {pwl(levels).replace('1.0000', vdd_text)}")
            band_lines.append(f"xbuf_band{bit} band{bit} band_in{bit} vdd 0 sg13g2_buf_1")
    stop = times[-1] + (first if len(settings) == 1 else hold)
    lines = [
        "oscillator with its divider loads stepped through band and vtune",
        *includes(header, netlist, folder),
        *([f".temp {temp}"] if temp is not None else []),
        "vdd vdd 0 {vdd}",
        f"vtune_source tune_source 0 {pwl([vtune for _, vtune in settings])}",
        "rtune tune_source vtune 1k",
        *band_lines,
        "xtie_en en vdd 0 sg13g2_tiehi",
        "",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        f"xvco tp tn vtune {nets('band', 7)} en ibvco vdd 0 vco",
        "xcoil tp tn vdd 0 coil",
        "xiqdiv tp tn ip in qp qn ck0_p ck0_n ck90_p ck90_n ibcml ibbuf vdd 0 iqdiv",
        "xdivq qp qn d2p d2n ibcml vdd 0 div2",
        "xdivi ip in dump dumn ibcml vdd 0 div2",
        "xtspc d2p d2n f800 vdd 0 tspc",
        "xtspcdummy dump dumn f800dummy vdd 0 tspc",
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
        "cw_vtune vtune 0 20f",
        "* iqdiv buffer outputs carry their wire only",
        "cw_ck0_p ck0_p 0 40f",
        "cw_ck0_n ck0_n 0 40f",
        "cw_ck90_p ck90_p 0 40f",
        "cw_ck90_n ck90_n 0 40f",
        "",
        "* start the tank and the divider latches off their balanced points, the tank hard enough",
        "* to shorten its start-up",
        ".ic v(tp)={vdd+0.1} v(tn)={vdd-0.1}",
        ".ic v(ip)={vdd-0.2} v(in)={vdd-0.4} v(qp)={vdd-0.2} v(qn)={vdd-0.4}",
        ".ic v(d2p)={vdd-0.1} v(d2n)={vdd-0.3} v(dump)={vdd-0.1} v(dumn)={vdd-0.3}",
        ".options method=trap reltol=1e-3",
        *control(True,
                 "save v(tp) v(tn) v(qp) v(d2p) v(f800)",
                 f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                 "wrdata waves.txt v(tp) v(tn) v(qp) v(d2p) v(f800)"),
    ]
    return "\n".join(lines) + "\n", times, stop


def divider_delay(header, netlist, folder):
    """div4 from an 800 MHz clock with a kit driver, loaded as in the loop."""
    period = 1.25e-9
    lines = [
        "feedback divider delays",
        *includes(header, netlist, folder),
        "vdd vdd 0 {vdd}",
        f"vclock source 0 pulse(0 {{vdd}} 0.2n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
        "rsource source drive 50",
        "xdriver in drive vdd 0 sg13g2_inv_2",
        "xdiv4 in fdiv fdivl vdd 0 div4",
        "xpfd_a pfd_a fdiv vdd 0 sg13g2_inv_1",
        "xpfd_b pfd_b fdiv vdd 0 sg13g2_inv_1",
        "cw_in in 0 10f",
        "cw_fdiv fdiv 0 10f",
        "cw_fdivl fdivl 0 20f",
        ".options method=trap reltol=1e-3",
        *control(True,
                 "tran 2p 8n 0 5p",
                 "wrdata divider.txt v(in) v(fdiv) v(fdivl)"),
    ]
    return "\n".join(lines) + "\n"


def pump_pulse(header, netlist, folder, code, fdiv_delay, error_step, stop, vcp, period=5e-9):
    """refbuf, pfd, pump and filter with FDIV sliding past REF by error_step a cycle.

    FDIV comes from a kit buffer of the kind that drives it in div4, its
    first edge fdiv_delay after REF's. The filter nodes start at vcp, FRC
    stays low and the pfd flops start reset, as in bench loop's transistor run.
    """
    edge = 50e-12
    high = period / 2 - edge
    feedback = [
        f"vdiv divsource 0 pulse(0 {{vdd}} {1e-9 + fdiv_delay:.6e} {edge:.3e} {edge:.3e} "
        f"{high + error_step / 2:.6e} {period + error_step:.6e})",
        "rdiv divsource divin 50",
        "xdivbuffer fdiv divin vdd 0 sg13g2_buf_4",
    ]
    return pulse_deck(header, netlist, folder, code, feedback, 0.0, stop, period, vcp)


def pump_table(header, netlist, folder, code, delays, release, stop, period=5e-9, behavioural=False, step=20e-12):
    """refbuf, pfd, pump and filter with the FDIV edge of cycle k delays[k] after the REF edge.

    Cycle 0 has its REF source's edge starting at 1 ns. FDIV comes from a kit
    buffer of the kind that drives it in div4, its source's edge starting
    delays[k] after REF's, or with behavioural from the tanh source through
    100 ohm that bench loop's settling run uses, its phase a piecewise linear
    voltage that reaches each whole cycle delays[k] after REF's edge starts.
    The pump is forced to the middle tap and parked until release.
    """
    edge = 50e-12
    starts = [1e-9 + k * period + delay for k, delay in enumerate(delays)]
    if any(b - a < period / 2 + 2 * edge for a, b in zip(starts, starts[1:])):
        raise ValueError("the FDIV edges come closer than half a period")
    if behavioural:
        points = [f"0 {-starts[0] / period:.6f}", *(f"{t:.6e} {k}" for k, t in enumerate(starts)),
                  f"{starts[-1] + period:.6e} {len(starts)}"]
        feedback = [
            f"vdivphase divphase 0 pwl({' '.join(points)})",
            "bfdiv divsource 0 v={vdd/2*(1+tanh(58*sin(2*pi*v(divphase))))}",
            "rdiv divsource fdiv 100",
        ]
    else:
        points = ["0 0"]
        for start in starts:
            points += [f"{start:.6e} 0", f"{start + edge:.6e} {{vdd}}",
                       f"{start + period / 2:.6e} {{vdd}}", f"{start + period / 2 + edge:.6e} 0"]
        feedback = [
            f"vdiv divsource 0 pwl({' '.join(points)})",
            "rdiv divsource divin 50",
            "xdivbuffer fdiv divin vdd 0 sg13g2_buf_4",
        ]
    return pulse_deck(header, netlist, folder, code, feedback, release, stop, period, step=step)


def pulse_deck(header, netlist, folder, code, feedback, release, stop, period, vcp=None, step=20e-12):
    edge = 50e-12
    high = period / 2 - edge
    lines = [
        "pfd and pump charge per cycle against the edge error",
        *includes(header, netlist, folder),
        "vdd vdd 0 {vdd}",
        "",
        "* reference and feedback through real edges",
        f"vref refsource 0 pulse(0 {{vdd}} 1n {edge:.3e} {edge:.3e} {high:.4e} {period:.4e})",
        "rref refsource ref 50",
        *feedback,
        "",
        "* codes",
        *ties("icp", code, 6),
        "xtie_en en vdd 0 sg13g2_tiehi",
        "xtie_fsel1 fsel1 vdd 0 sg13g2_tielo",
        "xtie_fsel0 fsel0 vdd 0 sg13g2_tielo",
        *(["xtie_frc frc vdd 0 sg13g2_tielo"] if vcp is not None else [
            f"vfrcsource frcsource 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)",
            "rfrc frcsource frcin 1k",
            "xfrc frc frcin vdd 0 sg13g2_buf_4"]),
        "",
        "xrefbuf ref refck lclk vdd 0 refbuf",
        "xpfd refck fdiv up upb dn dnb vdd 0 pfd",
        f"xcp up upb dn dnb vcp {nets('icp', 6)} frc fsel1 fsel0 en ibcp vdd 0 cp",
        "vmeas vcp vcpfilter 0",
        "xlpf vcpfilter vtune 0 lpf",
        "xbias en ibcp ibcml ibvco ibbuf vdd 0 bias",
        "",
        "* estimated wire loads as in pll_core",
        "cw_refck refck 0 10f",
        "cw_fdiv fdiv 0 10f",
        "cw_lclk lclk 0 30f",
        "cw_up up 0 5f",
        "cw_upb upb 0 5f",
        "cw_dn dn 0 5f",
        "cw_dnb dnb 0 5f",
        "cw_vcp vcp 0 10f",
        "cw_vtune vtune 0 20f",
        "cw_ibcp ibcp 0 20f",
        "",
        *([] if vcp is None else [
            "* filter nodes at the start voltage. The pump's 1 us copy of VCP follows at the",
            "* operating point, and forcing it too leaves the replica amplifier no solution.",
            f".ic v(vcpfilter)={vcp:.4f} v(xlpf.nz)={vcp:.4f} v(vtune)={vcp:.4f}",
            "* pfd flops reset through both latches of the kit cell",
            *[f".ic v(xpfd.{flop}.net4)=0 v(xpfd.{flop}.net6)={{vdd}} v(xpfd.{flop}.net5)=0 "
              f"v(xpfd.{flop}.net2)={{vdd}}" for flop in ("xupff", "xdnff")],
            ""]),
        "* straight to gmin stepping, as in the loop's settling deck: at ss_1v14_125c with",
        "* code 53 the plain newton start took the bias HBT's self-heating to NaN",
        ".options method=trap reltol=1e-3 noopiter",
        *control(True,
                 "* times past 10 ns need more than the default digits to stay distinct",
                 "set numdgt=12",
                 f"tran 2p {stop:.6e} 0 {step * 1e12:.0f}p",
                 "wrdata pulse.txt v(ref) v(refck) v(fdiv) v(up) v(dn) i(vmeas) v(vcp)"),
    ]
    return "\n".join(lines) + "\n"
