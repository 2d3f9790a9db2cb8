"""The loop filter: its transimpedance and its state-space form."""

import math

import numpy as np

NAMES = ("r2", "c2", "c1", "r3", "c3", "load")


def check(values):
    """Return the six element values as floats, or raise on a missing or bad one."""
    if not isinstance(values, dict):
        raise ValueError("filter values must be a dict")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"filter values lack {', '.join(missing)}")
    checked = {}
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "load"):
            raise ValueError(f"filter value {name} = {values[name]!r} is not a positive number")
        checked[name] = value
    return checked


def transimpedance(frequency_hz, values):
    """VTUNE over pump current (ohm, complex) of the whole third-order network."""
    element = check(values)
    frequency = np.asarray(frequency_hz, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("transimpedance needs positive, finite frequencies")
    s = 2j * np.pi * frequency
    c3 = element["c3"] + element["load"]
    zero_branch = element["r2"] + 1 / (s * element["c2"])
    ripple_branch = element["r3"] + 1 / (s * c3)
    admittance = s * element["c1"] + 1 / zero_branch + 1 / ripple_branch
    return (1 / admittance) / (1 + s * element["r3"] * c3)


def state_matrix(values, conductance=0.0):
    """A of dx/dt = A x + b u for x = (VCP, zero node, VTUNE).

    conductance is any extra conductance from VCP to an AC ground (the force
    switch, or the slope of the pump current against VCP with its sign
    changed).
    """
    element = check(values)
    g2 = 1 / element["r2"]
    g3 = 1 / element["r3"]
    c1 = element["c1"]
    c2 = element["c2"]
    c3 = element["c3"] + element["load"]
    return np.array([
        [-(g2 + g3 + conductance) / c1, g2 / c1, g3 / c1],
        [g2 / c2, -g2 / c2, 0.0],
        [g3 / c3, 0.0, -g3 / c3],
    ])


def input_vector(values):
    """b of the state equation for a current into VCP."""
    element = check(values)
    return np.array([1 / element["c1"], 0.0, 0.0])


def total_capacitance(values):
    element = check(values)
    return element["c1"] + element["c2"] + element["c3"] + element["load"]
