"""Figures of the block benches and the criteria that judge them at a crossing."""

import math
import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

REFERENCE_PERIOD = 5e-9
DIVIDE_TOLERANCE = 1e-3
RAIL_SHARE = 0.1
PFD_OVERLAP_MAX = 0.64e-9
PFD_SKEW_MAX = 5e-12
PUMP_CODES = (25, 35, 39, 50)
PUMP_FULL_SCALE = 63
PUMP_POINTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
PUMP_MISMATCH_MAX = 1.5
FORCE_SELECTS = ("00", "01", "10")
FORCE_DEVIATION_MAX = 5.0
BIAS_NOMINAL = dict(ibcp=20.0, ibcml=100.0, ibvco=25.0, ibbuf=100.0)
BIAS_SPAN = (0.5, 2.0)
BIAS_RAMP_END = 0.1e-6
BIAS_ENABLE = 3.02e-6
BIAS_SETTLE_MAX = 0.5e-6
BIAS_OFF_SHARE = 0.01
BIAS_REPEAT = 0.01
COUNT_EXPECTED = 32
COUNT_BITS = 14
FILTER_SPREAD = (0.80, 1.24)


class CrossingError(ValueError):
    pass


@dataclass
class Verdict:
    figures: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.misses

    def check(self, shown, good, limit):
        """Record a figure as text and, when good is false, the limit it missed."""
        self.figures.append(shown)
        if not good:
            self.misses.append(f"{shown} (needs {limit})")


def printed(text):
    """Values that ngspice printed as 'name = number', by lower-case name, in order."""
    found = {}
    pattern = re.compile(rf"^\s*([a-z_][a-z0-9_]*)(?:\[0\])?\s*=\s*({NUMBER})(?=\s|$)", re.IGNORECASE)
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return found


def one(figures, name):
    values = figures.get(name)
    if not values:
        raise CrossingError(f"the bench printed no {name}")
    if len(values) != 1:
        raise CrossingError(f"the bench printed {name} {len(values)} times")
    if not math.isfinite(values[0]):
        raise CrossingError(f"{name} is not a finite number")
    return values[0]


def rows(text, keyword, width):
    """Lines that start with keyword, split into words; each must hold width words."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == keyword:
            if len(words) != width:
                raise CrossingError(f"a '{keyword}' line has {len(words)} words, expected {width}: {line.strip()}")
            found.append(words)
    return found


def number(word):
    if not re.fullmatch(NUMBER, word):
        raise CrossingError(f"'{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise CrossingError(f"'{word}' is not finite")
    return value


def near(value, target, share):
    return abs(value - target) <= share * abs(target)


# plain block decks

def refbuf_delay(text, corner):
    figures = printed(text)
    vdd = float(corner["vdd"])
    verdict = Verdict()
    rise = one(figures, "delay_rise")
    fall = one(figures, "delay_fall")
    verdict.check(f"REF to REFCK {rise * 1e12:.1f}/{fall * 1e12:.1f} ps",
                  0 < rise < REFERENCE_PERIOD / 10 and 0 < fall < REFERENCE_PERIOD / 10,
                  "0 to 500 ps")
    periods = [one(figures, "lclk_period"), one(figures, "lclk_period_next")]
    verdict.check("LCLK period " + "/".join(f"{p * 1e9:.4f}" for p in periods) + " ns",
                  all(abs(p - 2 * REFERENCE_PERIOD) <= 10e-12 for p in periods), "10 ns within 10 ps")
    high = one(figures, "lclk_high")
    verdict.check(f"LCLK high {high * 1e9:.3f} ns", 0.45 <= high / (2 * REFERENCE_PERIOD) <= 0.55,
                  "4.5 to 5.5 ns")
    top = one(figures, "lclk_max")
    bottom = one(figures, "lclk_min")
    verdict.check(f"LCLK {bottom:.3f} to {top:.3f} V",
                  top >= (1 - RAIL_SHARE) * vdd and bottom <= RAIL_SHARE * vdd, "within 10% of each rail")
    return verdict


def pfd_timing(text, corner):
    figures = printed(text)
    verdict = Verdict()
    overlap = [one(figures, "overlap_up"), one(figures, "overlap_dn")]
    one(figures, "up_edge")
    verdict.check("reset overlap " + "/".join(f"{o * 1e12:.1f}" for o in overlap) + " ps",
                  all(0 < o <= PFD_OVERLAP_MAX for o in overlap), "above 0, at most 640 ps")
    skew = [one(figures, "skew_rise"), one(figures, "skew_fall")]
    verdict.check("UP to DN skew " + "/".join(f"{s * 1e12:+.2f}" for s in skew) + " ps",
                  all(abs(s) <= PFD_SKEW_MAX for s in skew), "within 5 ps")
    align = [one(figures, name) for name in ("up_align_rise", "up_align_fall", "dn_align_rise", "dn_align_fall")]
    worst = max(align, key=abs)
    verdict.check(f"complementary alignment worst {worst * 1e12:+.2f} ps", abs(worst) <= PFD_SKEW_MAX,
                  "within 5 ps")
    return verdict


def pump_points(text):
    """(code, vcp) -> (up, down, mismatch in %) from the 'code ... vcp' lines."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] != "code" or words[2] == "disabled":
            continue
        if (len(words) != 16 or words[2] != "vcp" or words[4] != "iup" or words[6] != "idn"
                or words[8] != "mismatch_pct"):
            raise CrossingError("a pump line is not in the form 'code C vcp V iup I idn I mismatch_pct M ...'")
        code = int(number(words[1]))
        vcp = round(number(words[3]), 4)
        points[(code, vcp)] = (number(words[5]), number(words[7]), number(words[9]))
    return points


def worst_mismatch(points, codes, low, high):
    """(code, vcp, mismatch) of the largest magnitude among codes with low <= vcp <= high."""
    chosen = [(code, vcp, values[2]) for (code, vcp), values in points.items()
              if code in codes and low - 1e-6 <= vcp <= high + 1e-6]
    if not chosen:
        raise CrossingError("no pump point in the judged range")
    return max(chosen, key=lambda item: abs(item[2]))


def cp_current(text, corner):
    points = pump_points(text)
    half = round(float(corner["vdd"]) / 2, 4)
    for code in (*PUMP_CODES, PUMP_FULL_SCALE):
        for vcp in (*PUMP_POINTS, half):
            if (code, round(vcp, 4)) not in points:
                raise CrossingError(f"the bench printed no point for code {code} at {vcp:g} V")
    for (code, vcp), (up, down, _) in points.items():
        if up <= 0 or down <= 0:
            raise CrossingError(f"code {code} at {vcp:g} V gives no current ({up:g}, {down:g} A)")
    verdict = Verdict()
    code, vcp, mismatch = worst_mismatch(points, PUMP_CODES, PUMP_POINTS[0], PUMP_POINTS[-1])
    verdict.check(f"worst up to down {mismatch:+.2f}% (code {code}, {vcp:.2f} V)",
                  abs(mismatch) <= PUMP_MISMATCH_MAX, "within 1.5% for codes 25 to 50 over 0.3 to 0.9 V")
    up, down, at_half = points[(39, half)]
    verdict.figures.append(f"code 39 at VDD/2 {0.5e6 * (up + down):.1f} uA, {at_half:+.2f}%")
    code, vcp, mismatch = worst_mismatch(points, (PUMP_FULL_SCALE,), PUMP_POINTS[0], PUMP_POINTS[-1])
    verdict.figures.append(f"code 63 worst {mismatch:+.2f}% at {vcp:.2f} V (not judged)")
    return verdict


def force_deviations(text):
    """FSEL -> (VCP low, VCP high, VTUNE low, VTUNE high) in mV from the 'fsel' lines."""
    found = {}
    for words in rows(text, "fsel", 12):
        if words[2] != "target" or words[4] != "vcp_dev_mv" or words[7] != "vtune_dev_mv":
            raise CrossingError("a force line is not in the form 'fsel S target T vcp_dev_mv A B vtune_dev_mv C D ...'")
        if words[1] in found:
            raise CrossingError(f"FSEL {words[1]} was printed twice")
        found[words[1]] = tuple(number(word) for word in (words[5], words[6], words[8], words[9]))
    return found


def cp_force(text, corner):
    found = force_deviations(text)
    missing = [select for select in FORCE_SELECTS if select not in found]
    if missing:
        raise CrossingError(f"the bench printed no line for FSEL {', '.join(missing)}")
    vcp = max((value for select in FORCE_SELECTS for value in found[select][:2]), key=abs)
    vtune = max((value for select in FORCE_SELECTS for value in found[select][2:]), key=abs)
    verdict = Verdict()
    verdict.check(f"VCP off its tap by {vcp:+.3f} mV at worst", abs(vcp) <= FORCE_DEVIATION_MAX, "within 5 mV")
    verdict.check(f"VTUNE {vtune:+.3f} mV", abs(vtune) <= FORCE_DEVIATION_MAX, "within 5 mV")
    return verdict


def bias_dc(text, corner):
    temp = float(corner["temp"])
    vdd = float(corner["vdd"])
    chosen = [words for words in rows(text, "row", 8)
              if abs(number(words[1]) - temp) < 0.5 and abs(number(words[2]) - vdd) < 1e-3]
    if len(chosen) != 1:
        raise CrossingError(f"the bench printed {len(chosen)} rows at {temp:g} C and {vdd:g} V, expected one")
    currents = dict(zip(("ibcp", "ibcml", "ibvco", "ibbuf"), (number(word) for word in chosen[0][3:7])))
    verdict = Verdict()
    low, high = BIAS_SPAN
    shown = ", ".join(f"{name.upper()} {value:.1f}" for name, value in currents.items()) + " uA"
    verdict.check(shown, all(low * BIAS_NOMINAL[name] <= value <= high * BIAS_NOMINAL[name]
                             for name, value in currents.items()),
                  "each output at half to twice its nominal 20, 100, 25 and 100 uA")
    return verdict


def bias_startup(text, corner):
    table = {}
    for words in rows(text, "row", 7):
        table[words[1]] = [number(word) for word in words[2:6]]
    for moment in ("1.9u", "2.5u", "3.9u"):
        if moment not in table:
            raise CrossingError(f"the bench printed no row at {moment}")
    settle = rows(text, "settle", 5)
    if len(settle) != 1:
        raise CrossingError(f"the bench printed {len(settle)} settle lines, expected one")
    final, _, ramp, enable = (number(word) for word in settle[0][1:])
    verdict = Verdict()
    verdict.check(f"IBVCO {final:.2f} uA, within 1% {1e9 * (ramp - BIAS_RAMP_END):.0f} ns after the ramp",
                  0 < ramp <= BIAS_RAMP_END + BIAS_SETTLE_MAX, "within 500 ns")
    verdict.check(f"{1e9 * (enable - BIAS_ENABLE):.0f} ns after EN",
                  0 < enable - BIAS_ENABLE <= BIAS_SETTLE_MAX, "within 500 ns")
    share = max(off / on for off, on in zip(table["2.5u"], table["1.9u"]) if on > 0)
    verdict.check(f"largest output with EN low {100 * share:.3f}% of its running value",
                  all(on > 0 for on in table["1.9u"]) and share <= BIAS_OFF_SHARE, "at most 1%")
    first = table["1.9u"][2]
    again = table["3.9u"][2]
    verdict.check(f"IBVCO after re-enable {100 * (again / first - 1):+.3f}%",
                  first > 0 and abs(again / first - 1) <= BIAS_REPEAT, "within 1% of the first start")
    return verdict


def divides(verdict, name, value, target):
    verdict.check(f"{name} {value / 1e6:.3f} MHz", near(value, target, DIVIDE_TOLERANCE),
                  f"{target / 1e6:g} MHz within 0.1%")


def div2_divide(text, corner):
    figures = printed(text)
    verdict = Verdict()
    divides(verdict, "output", one(figures, "f_out"), 1.6e9)
    verdict.figures.append(f"duty {100 * one(figures, 'duty'):.2f}%")
    verdict.figures.append(f"swing {one(figures, 'swing_min'):+.3f} to {one(figures, 'swing_max'):+.3f} V")
    return verdict


def tspc_divide(text, corner):
    figures = printed(text)
    verdict = Verdict()
    divides(verdict, "output", one(figures, "f_out"), 800e6)
    divides(verdict, "FDIV", one(figures, "f_fdiv"), 200e6)
    rise = one(figures, "rise_20_80")
    fall = one(figures, "fall_80_20")
    verdict.figures.append(f"edges {rise * 1e12:.0f}/{fall * 1e12:.0f} ps, duty {100 * one(figures, 'duty'):.1f}%")
    return verdict


def div4_divide(text, corner):
    figures = printed(text)
    verdict = Verdict()
    divides(verdict, "FDIV", one(figures, "f_fdiv"), 200e6)
    duty = one(figures, "duty")
    verdict.check(f"duty {100 * duty:.2f}%", 0.45 <= duty <= 0.55, "45 to 55%")
    one(figures, "fdivl_rise_20_80")
    verdict.figures.append(f"IN to FDIV {one(figures, 'delay_in_fdiv') * 1e12:.0f} ps, "
                           f"FDIVL {one(figures, 'skew_fdivl') * 1e12:+.0f} ps")
    return verdict


def counted(figures, prefix, vdd):
    """The count that the bits prefix0..prefix13 hold, each within 10% of a rail."""
    value = 0
    for bit in range(COUNT_BITS):
        level = one(figures, f"{prefix}_bit{bit}")
        if level >= (1 - RAIL_SHARE) * vdd:
            value += 1 << bit
        elif level > RAIL_SHARE * vdd:
            raise CrossingError(f"{prefix} bit {bit} sits at {level:.3f} V, between the rails")
    return value


def fcount_count(text, corner):
    figures = printed(text)
    vdd = float(corner["vdd"])
    verdict = Verdict()
    count = counted(figures, "count", vdd)
    verdict.check(f"count {count}", count == COUNT_EXPECTED, "32")
    cleared = counted(figures, "cleared", vdd)
    verdict.check(f"after clear {cleared}", cleared == 0, "0")
    return verdict


DECKS = {
    "refbuf_delay": refbuf_delay,
    "pfd_timing": pfd_timing,
    "cp_current": cp_current,
    "cp_force": cp_force,
    "bias_dc": bias_dc,
    "bias_startup": bias_startup,
    "div2_divide": div2_divide,
    "tspc_divide": tspc_divide,
    "div4_divide": div4_divide,
    "fcount_count": fcount_count,
}


# loop filter

def time_constants(values):
    return dict(zero=values["r2"] * values["c2"], first=values["r2"] * values["c1"],
                ripple=values["r3"] * values["c3"])


def lpf(values, error, typical):
    """The fitted filter's time constants against those of the typical corner."""
    verdict = Verdict()
    here = time_constants(values)
    reference = time_constants(typical)
    low, high = FILTER_SPREAD
    scales = {name: here[name] / reference[name] for name in here}
    verdict.check("R2C2, R2C1, R3C3 x" + "/".join(f"{scales[name]:.3f}" for name in ("zero", "first", "ripple")),
                  all(low <= scale <= high for scale in scales.values()), "x0.80 to x1.24 of typical")
    verdict.figures.append(f"R2 {values['r2'] / 1e3:.2f} kohm, C2 {values['c2'] * 1e12:.2f} pF, "
                           f"fit within {100 * error:.2f}%")
    return verdict


# signoff sim of a command bench

def sim(text, bench, expected, corner, status):
    """Verdict from what `signoff sim` printed for one bench at one corner."""
    verdict = Verdict()
    name = corner["name"]
    figures = [line.split(":", 1)[1].strip() for line in text.splitlines()
               if line.startswith(f"{bench} {name} ")]
    if len(figures) != 1:
        raise CrossingError(f"signoff sim printed {len(figures)} result lines for {bench} at {name}, expected one")
    verdict.figures.append(figures[0])
    for row in expected:
        lines = [line for line in text.splitlines() if line.startswith(f"row {row},")]
        if len(lines) != 1:
            verdict.misses.append(f"row {row} printed {len(lines)} times")
        elif not lines[0].startswith(f"row {row}, met"):
            verdict.misses.append(lines[0].strip())
    if status != 0:
        verdict.misses.append(f"signoff sim exited {status}")
    return verdict
