"""Parameter sets that span the corners' fits, for the logic's own bench.

    python3 -m model.span

reads tests/cases/model_CORNER.json of the three corners and writes
tests/cases/model_span_low_bank.json and model_span_high_bank.json. The
first is the corner set with the lowest bank given the highest oscillator
gain of any corner, the second the corner set with the highest bank given
the lowest gain, so that the logic sees both crossings of band position
and gain.
"""

import copy
import sys
from pathlib import Path

import numpy as np

from model import params as parameter_sets
from model.fit import BINS, RATIO, searched_bands
from model.oscillator import Oscillator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c")


def scale_gain(params, factor):
    """The varactor's pull on every band times factor, about VDD/2."""
    scaled = copy.deepcopy(params)
    middle = float(params["corner"]["vdd"]) / 2
    oscillator = scaled["oscillator"]
    varactor = oscillator["varactor"]
    reference = float(np.interp(middle, varactor["vtune"], varactor["capacitance"]))
    varactor["capacitance"] = [reference + factor * (value - reference) for value in varactor["capacitance"]]
    for curve in list(oscillator["bands"].values()) + list(scaled.get("drift", {}).values()):
        at_middle = float(np.interp(middle, curve["vtune"], curve["frequency"]))
        curve["frequency"] = [at_middle + factor * (value - at_middle) for value in curve["frequency"]]
    return scaled


def gain_and_bank(params):
    """Local gain at VDD/2 of the band searched at 200 MHz, and band 64's frequency there."""
    oscillator = Oscillator(params)
    middle = float(params["corner"]["vdd"]) / 2
    band = searched_bands(oscillator, float(params["force"]["voltage"][0]))[0]
    return oscillator.gain(band, middle), oscillator.frequency(64, middle)


def main():
    sets = {corner: parameter_sets.load(CASES / f"model_{corner}.json") for corner in CORNERS}
    figures = {corner: gain_and_bank(params) for corner, params in sets.items()}
    gains = [gain for gain, _ in figures.values()]
    low = min(figures, key=lambda corner: figures[corner][1])
    high = max(figures, key=lambda corner: figures[corner][1])
    spans = {
        "low_bank": scale_gain(sets[low], max(gains) / figures[low][0]),
        "high_bank": scale_gain(sets[high], min(gains) / figures[high][0]),
    }
    for name, params in spans.items():
        params["generator"] = "python3 -m model.span"
        params["span"] = (f"{'lowest' if name == 'low_bank' else 'highest'} bank of the corners' fits "
                          f"({low if name == 'low_bank' else high}) with the "
                          f"{'highest' if name == 'low_bank' else 'lowest'} gain of any corner")
        oscillator = Oscillator(params)
        bands = searched_bands(oscillator, float(params["force"]["voltage"][0]))
        for reference, band in zip(BINS, bands):
            if oscillator.voltage_for(band, RATIO * reference) is None:
                raise ValueError(f"span set {name} leaves band {band} short of {RATIO * reference / 1e9:.4f} GHz")
        parameter_sets.save(params, CASES / f"model_span_{name}.json")
        gain, bank = gain_and_bank(params)
        print(f"{name}: from {params['corner']['name']}, gain {gain / 1e6:.1f} MHz/V at VDD/2, band 64 at "
              f"{bank / 1e9:.4f} GHz, search ends on bands {bands[0]} and {bands[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"model span: {error}", file=sys.stderr)
        sys.exit(1)
