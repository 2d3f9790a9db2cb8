"""Linear phase-domain model of the loop, for the filter's sizing."""

import numpy as np

from base.decks import FILTER, VARACTOR_LOAD  # noqa: F401
from model.filter import transimpedance
RATIO = 32


def open_loop(frequency, current, gain_hz_per_v, delay=0.0, scale_rc=1.0, **filter_values):
    values = dict(FILTER, **filter_values)
    values["r2"] *= scale_rc
    values["r3"] *= scale_rc
    s = 2j * np.pi * np.asarray(frequency)
    z = transimpedance(frequency, dict({"load": VARACTOR_LOAD}, **values))
    return current * gain_hz_per_v * z / (RATIO * s) * np.exp(-s * delay)


def closed_loop_figures(current, gain_hz_per_v, delay=0.0, scale_rc=1.0, **filter_values):
    """-3 dB bandwidth (Hz), peaking (dB) and crossover (Hz) of the closed loop."""
    frequency = np.logspace(4, 9, 20001)
    g = open_loop(frequency, current, gain_hz_per_v, delay, scale_rc, **filter_values)
    h = np.abs(g / (1 + g))
    peaking = 20 * np.log10(h.max())
    below = np.nonzero(h < 1 / np.sqrt(2))[0]
    bandwidth = frequency[below[below > np.argmax(h)][0]]
    crossover = frequency[np.nonzero(np.abs(g) < 1)[0][0]]
    return bandwidth, peaking, crossover


def spread_table(current=300e-6, gain_hz_per_v=200e6):
    """Bandwidth and peaking over RC x0.80 to x1.24, trim error +/-15% and 0.5 ns delay."""
    rows = []
    for scale_rc in (0.80, 1.0, 1.24):
        for trim in (0.85, 1.0, 1.15):
            for delay in (0.0, 0.5e-9):
                # the pump reference tracks the filter's resistor, so Icp*R2 holds
                bw, pk, fc = closed_loop_figures(current * trim / scale_rc, gain_hz_per_v,
                                                 delay, scale_rc)
                rows.append((scale_rc, trim, delay, bw, pk, fc))
    return rows


if __name__ == "__main__":
    print("rc   trim delay_ns  bw_mhz  peaking_db  crossover_mhz")
    for scale_rc, trim, delay, bw, pk, fc in spread_table():
        print(f"{scale_rc:4.2f} {trim:4.2f} {delay * 1e9:4.1f} {bw / 1e6:8.2f} {pk:8.2f} {fc / 1e6:8.2f}")
