"""Parse the pump decks' output and reduce it to the pulse gain.

benches/cp_match.sp prints `dc CODE UP_UA DOWN_UA`, the up and down DC
currents at VCP = VDD/2; benches/cp_pulse_gain.sp prints
`pulse CODE OFFSET_PS CHARGE_FC`, the charge into the filter in the second
cycle, negative when the feedback leads; benches/cp_disabled.sp prints
`supply CODE PLACE VCP_V CURRENT_UA`, the disabled pump's supply current with
VCP low (0.3 V), mid (VDD/2) or high (0.9 V).
"""

import math

from base.measure import MeasurementError

GAIN_CODES = (25, 39, 63)
OFFSETS_PS = (-100, 100)
LOW_PS = -100
HIGH_PS = 100
SUPPLY_CODES = (35, 63)
SUPPLY_PLACES = {"low": 0.3, "mid": None, "high": 0.9}
VCP_TOLERANCE_V = 1e-3


def _lines(text):
    if isinstance(text, str):
        return text.splitlines()
    return list(text)


def _number(word, line, kind=float):
    try:
        value = kind(word)
    except ValueError:
        raise MeasurementError(f"line '{line.strip()}' does not parse") from None
    if kind is float and not math.isfinite(value):
        raise MeasurementError(f"line '{line.strip()}' holds a value that is not finite")
    return value


def _records(text, keyword, width):
    """The words after keyword of each line whose first word is keyword.

    Only the first word is matched: ngspice's own tables list node names at
    the start of a line, and a net named dcbias is no garbled `dc` line.
    """
    records = []
    for line in _lines(text):
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != width + 1:
            raise MeasurementError(f"line '{line.strip()}' does not parse")
        records.append((line, words[1:]))
    return records


def parse_dc(text):
    """{code: (up_ua, down_ua)} from the match deck's `dc` lines."""
    currents = {}
    for line, (code, up, down) in _records(text, "dc", 3):
        code = _number(code, line, int)
        up, down = _number(up, line), _number(down, line)
        if code in currents:
            raise MeasurementError(f"dc line for code {code} appears twice")
        if up <= 0 or down <= 0:
            raise MeasurementError(f"code {code}: DC current up {up} uA, down {down} uA is not positive")
        currents[code] = (up, down)
    return currents


def parse_pulse(text):
    """{(code, offset_ps): charge_fc} from the pulse deck's `pulse` lines."""
    charges = {}
    for line, (code, offset, charge) in _records(text, "pulse", 3):
        key = (_number(code, line, int), _number(offset, line, int))
        charge = _number(charge, line)
        if key in charges:
            raise MeasurementError(f"pulse line for code {key[0]} at {key[1]} ps appears twice")
        charges[key] = charge
    return charges


def parse_supply(text):
    """{(code, place): (vcp_v, current_ua)} from the disabled deck's `supply` lines."""
    supplies = {}
    for line, (code, place, vcp, current) in _records(text, "supply", 4):
        code = _number(code, line, int)
        if place not in SUPPLY_PLACES:
            raise MeasurementError(f"line '{line.strip()}' does not parse")
        vcp, current = _number(vcp, line), _number(current, line)
        if (code, place) in supplies:
            raise MeasurementError(f"supply line for code {code} at VCP {place} appears twice")
        supplies[(code, place)] = (vcp, current)
    return supplies


def disabled_supply(supplies, vdd, codes=SUPPLY_CODES):
    """The largest supply current of the disabled pump over codes and VCP.

    supplies maps (code, place) to (vcp_v, current_ua) as parse_supply gives
    them. Every code needs all three places, each at its own VCP (the mid
    place at vdd / 2), and every current must be positive: a supply current
    at or below zero is a swapped sign or a wrong pin, not a quiet pump.
    """
    if not codes:
        raise MeasurementError("no code to read the supply at")
    wanted = dict(SUPPLY_PLACES, mid=vdd / 2)
    worst = None
    for code in codes:
        for place, vcp_wanted in wanted.items():
            if (code, place) not in supplies:
                raise MeasurementError(f"code {code}: no supply line at VCP {place}")
            vcp, current = supplies[(code, place)]
            if not (math.isfinite(vcp) and math.isfinite(current)):
                raise MeasurementError(f"code {code}: supply at VCP {place} is not finite")
            if abs(vcp - vcp_wanted) > VCP_TOLERANCE_V:
                raise MeasurementError(f"code {code}: VCP {place} is {vcp} V, not {vcp_wanted:.4g} V")
            if current <= 0:
                raise MeasurementError(f"code {code}: supply current {current} uA at VCP {place} is not positive")
            if worst is None or current > worst[0]:
                worst = (current, code, place)
    mid = max(supplies[(code, "mid")][1] for code in codes)
    return dict(worst=worst[0], worst_code=worst[1], worst_place=worst[2], mid=mid)


def figure(text, name):
    """The text of the one value that a deck printed as `name = value`."""
    found = []
    for line in _lines(text):
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            found.append(words[2])
    if len(found) != 1:
        raise MeasurementError(f"the deck printed {name} {len(found)} times, not once")
    _number(found[0], f"{name} = {found[0]}")
    return found[0]


def pulse_gain(dc, charges, codes=GAIN_CODES):
    """Secant gain per code and the least of them.

    The gain is (Q(+100 ps) - Q(-100 ps)) / (200 ps x the mean of the up and
    down DC currents at VDD/2). dc maps code to (up_ua, down_ua) and charges
    maps (code, offset_ps) to fC, as parse_dc and parse_pulse give them.
    """
    per_code = {}
    for code in codes:
        if code not in dc:
            raise MeasurementError(f"code {code}: no dc line")
        up, down = dc[code]
        for value in (up, down):
            if not math.isfinite(value):
                raise MeasurementError(f"code {code}: DC current {value} uA is not finite")
            if value <= 0:
                raise MeasurementError(f"code {code}: DC current {value} uA is not positive")
        missing = [offset for offset in OFFSETS_PS if (code, offset) not in charges]
        if missing:
            raise MeasurementError(f"code {code}: no pulse line at {missing} ps")
        series = [charges[(code, offset)] for offset in OFFSETS_PS]
        if not all(math.isfinite(value) for value in series):
            raise MeasurementError(f"code {code}: a charge is not finite")
        current_ua = (up + down) / 2
        span_s = (HIGH_PS - LOW_PS) * 1e-12
        secant_ua = (charges[(code, HIGH_PS)] - charges[(code, LOW_PS)]) * 1e-15 / span_s * 1e6
        per_code[code] = dict(dc_ua=current_ua, secant_ua=secant_ua, gain=secant_ua / current_ua)
    least_code = min(per_code, key=lambda code: per_code[code]["gain"])
    return dict(per_code=per_code, least=per_code[least_code]["gain"], least_code=least_code)
