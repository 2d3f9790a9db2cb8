"""Parameter sets of the loop model, kept as JSON."""

import json
import math
from pathlib import Path

from model import charge, filter as loop_filter

SECTIONS = ("corner", "ratio", "filter", "force", "pump", "pfd", "delays", "oscillator")
PFD_KEYS = ("up_delay", "down_delay", "up_reset", "down_reset")
DELAY_KEYS = ("reference", "feedback", "logic", "count")
TANK_KEYS = ("inductance", "fixed", "step", "msb_error")


class ParameterError(ValueError):
    pass


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise ParameterError(f"{where} = {value!r} is out of range")
    return float(value)


def _series(values, where, length=None, rising=False):
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{where} must be a list of two or more numbers")
    numbers = [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(numbers) != length:
        raise ParameterError(f"{where} has {len(numbers)} entries, expected {length}")
    if rising and any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ParameterError(f"{where} must rise")
    return numbers


def check(params):
    """Raise ParameterError unless params is a complete, sane parameter set."""
    if not isinstance(params, dict):
        raise ParameterError("a parameter set is a JSON object")
    missing = [name for name in SECTIONS if name not in params]
    if missing:
        raise ParameterError(f"parameter set lacks {', '.join(missing)}")
    corner = params["corner"]
    if not isinstance(corner, dict) or "name" not in corner:
        raise ParameterError("corner must name its corner")
    _number(corner.get("vdd"), "corner.vdd", positive=True)
    _number(corner.get("temp"), "corner.temp")
    if params["ratio"] != 32:
        raise ParameterError(f"ratio is {params['ratio']!r}, the divider gives 32")
    try:
        loop_filter.check(params["filter"])
    except ValueError as error:
        raise ParameterError(str(error)) from None

    force = params["force"]
    _series(force.get("voltage"), "force.voltage", 4)
    for index, value in enumerate(force.get("resistance", [])):
        _number(value, f"force.resistance[{index}]", positive=True)
    _series(force.get("resistance"), "force.resistance", 4)

    pump = params["pump"]
    codes = pump.get("codes")
    if (not isinstance(codes, list) or not codes
            or any(not isinstance(code, int) or not 1 <= code <= 63 for code in codes)
            or any(b <= a for a, b in zip(codes, codes[1:]))):
        raise ParameterError("pump.codes must be rising codes in 1..63")
    vcp = _series(pump.get("vcp"), "pump.vcp", rising=True)
    for name in ("up", "down"):
        table = pump.get(name)
        if not isinstance(table, list) or len(table) != len(pump["codes"]):
            raise ParameterError(f"pump.{name} needs one row for each code")
        for index, row in enumerate(table):
            _series(row, f"pump.{name}[{index}]", len(vcp))
    try:
        charge.check_section(pump.get("table"), float(corner["vdd"]))
    except charge.ChargeError as error:
        raise ParameterError(str(error)) from None

    for key in PFD_KEYS:
        _number(params["pfd"].get(key), f"pfd.{key}", positive=True)
    for key in DELAY_KEYS:
        _number(params["delays"].get(key), f"delays.{key}")

    oscillator = params["oscillator"]
    bands = oscillator.get("bands", {})
    if not isinstance(bands, dict):
        raise ParameterError("oscillator.bands must map a band code to its curve")
    # a set for one band alone may carry its measured curve without a tank model
    if "inductance" in oscillator or not bands:
        for key in TANK_KEYS:
            _number(oscillator.get(key), f"oscillator.{key}", positive=key != "msb_error")
        varactor = oscillator.get("varactor", {})
        volts = _series(varactor.get("vtune"), "oscillator.varactor.vtune", rising=True)
        _series(varactor.get("capacitance"), "oscillator.varactor.capacitance", len(volts))
    for band, curve in bands.items():
        if not band.isdigit() or not 0 <= int(band) <= 127:
            raise ParameterError(f"oscillator.bands has a bad band code {band!r}")
        volts = _series(curve.get("vtune"), f"oscillator.bands.{band}.vtune", rising=True)
        _series(curve.get("frequency"), f"oscillator.bands.{band}.frequency", len(volts))
    return params


def load(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return check(params)


def save(params, path):
    check(params)
    ordered = dict(params)
    if "generator" in ordered:
        ordered = {"generator": ordered.pop("generator"), **ordered}
    Path(path).write_text(json.dumps(ordered, indent=1) + "\n")
