"""Parameter sets that lie beyond the corners' fits, for the logic's own bench.

    python3 -m model.span

reads tests/cases/model_CORNER.json of the three corners and writes
tests/cases/model_span_low_bank.json and model_span_high_bank.json. The
first is the corner whose bank lies lowest with every band moved lower and
the oscillator gain raised above the highest of any corner. The second is
the corner whose bank lies highest with every band moved higher and the
gain lowered below the lowest of any corner.

Both margins are the largest changes that the corners' own drift runs
record (the sets' drift entries, the 200 MHz band measured again at the
other temperature end). The present fits give 0.57% of band position and
a factor of 1.27 in gain, both at ss_1v14_125c cooled to -40 C. The band
margin is nearly twice the oscillator's mismatch spread, 6.3802 to
6.4177 GHz (0.31% at most from 6.4 GHz) over the 89 samples of the three
corners that divide, with band and VTUNE held (bench iq, clean-clone run of
3e2883b). It also nearly uses up the top of the slow
corner's bank, where band 0 reaches 6.4398 GHz at VDD/2, so the drift and
the mismatch spread added together would pin the 200 MHz search on band 0.
The gain margin stays within the 1.30 that the oscillator bench reads over
the drift span (topquadclock datasheet, Varactor). No record gives the
gain's spread under mismatch.
"""

import copy
import sys
from pathlib import Path

import numpy as np

from model import params as parameter_sets
from model.fit import BINS, RATIO, search_margin, searched_bands
from model.oscillator import Oscillator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c")
TUNING_RANGE = (0.3, 0.9)
GAIN_TOLERANCE = 1e-4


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


def shift_bank(params, factor):
    """Every band's frequency times factor, at every VTUNE."""
    shifted = copy.deepcopy(params)
    oscillator = shifted["oscillator"]

    # f = 1 / (2 pi sqrt(L C)), so the tank takes the shift in its coil
    if "inductance" in oscillator:
        oscillator["inductance"] = oscillator["inductance"] / factor ** 2
    for curve in list(oscillator["bands"].values()) + list(shifted.get("drift", {}).values()):
        curve["frequency"] = [factor * value for value in curve["frequency"]]
    return shifted


def gain_and_bank(params):
    """Local gain at VDD/2 of the band searched at 200 MHz, and band 64's frequency there."""
    oscillator = Oscillator(params)
    middle = float(params["corner"]["vdd"]) / 2
    band = searched_bands(oscillator, float(params["force"]["voltage"][0]))[0]
    return oscillator.gain(band, middle), oscillator.frequency(64, middle)


def drift_spread(sets):
    """Largest band shift (a fraction) and largest gain ratio of the corners' drift runs."""
    shifts, ratios = [], []
    for corner, params in sets.items():
        if not params.get("drift"):
            raise ValueError(f"the {corner} set has no drift runs")
        oscillator = Oscillator(params)
        for temperature, drift in params["drift"].items():
            (low, high), (drifted_low, drifted_high) = drift["vtune"], drift["frequency"]
            here_low = oscillator.frequency(drift["band"], low)
            here_high = oscillator.frequency(drift["band"], high)
            ratio = (drifted_high - drifted_low) / (here_high - here_low)
            if not ratio > 0:
                raise ValueError(f"the {corner} drift run at {temperature} C has no positive gain")
            shifts.append(abs((drifted_low + drifted_high) / (here_low + here_high) - 1))
            ratios.append(max(ratio, 1 / ratio))
    return max(shifts), max(ratios)


def spanned(params, bank, gain):
    """params with band 64 at bank and the searched band's gain at gain, both at VDD/2."""
    result = shift_bank(params, bank / gain_and_bank(params)[1])

    # the scaling can move the searched band, whose gain then differs a little
    for _ in range(6):
        present, _ = gain_and_bank(result)
        if abs(present / gain - 1) < GAIN_TOLERANCE:
            return result
        result = scale_gain(result, gain / present)
    raise ValueError(f"the gain does not settle at {gain / 1e6:.1f} MHz/V")


def check_reach(name, params):
    """Raise unless the search ends inside the bank on a band that reaches each bin within 0.3 to 0.9 V."""
    oscillator = Oscillator(params)
    forced = float(params["force"]["voltage"][0])
    for reference, band in zip(BINS, searched_bands(oscillator, forced)):
        target = RATIO * reference
        threshold = target + search_margin(reference)
        if not oscillator.frequency(127, forced) <= threshold < oscillator.frequency(0, forced):
            raise ValueError(f"span set {name} puts {target / 1e9:.4f} GHz outside the bank at "
                             f"{forced:.3f} V, so the search ends on band {band}")
        vtune = oscillator.voltage_for(band, target)
        if vtune is None or not TUNING_RANGE[0] <= vtune <= TUNING_RANGE[1]:
            raise ValueError(f"span set {name} leaves band {band} short of {target / 1e9:.4f} GHz "
                             f"inside {TUNING_RANGE[0]} to {TUNING_RANGE[1]} V")


def span_sets(sets):
    """The low-bank and high-bank sets from the corners' sets."""
    figures = {corner: gain_and_bank(params) for corner, params in sets.items()}
    band_margin, gain_margin = drift_spread(sets)
    gains = [gain for gain, _ in figures.values()]
    banks = [bank for _, bank in figures.values()]
    low = min(figures, key=lambda corner: figures[corner][1])
    high = max(figures, key=lambda corner: figures[corner][1])

    spans = {
        "low_bank": spanned(sets[low], min(banks) * (1 - band_margin), max(gains) * gain_margin),
        "high_bank": spanned(sets[high], max(banks) * (1 + band_margin), min(gains) / gain_margin),
    }
    spans["low_bank"]["span"] = (f"{low} with every band {100 * band_margin:.2f}% below the lowest bank of "
                                 f"the corners' fits and {gain_margin:.3f} times their highest gain, "
                                 "the largest changes of their drift runs")
    spans["high_bank"]["span"] = (f"{high} with every band {100 * band_margin:.2f}% above the highest bank "
                                  f"of the corners' fits and 1/{gain_margin:.3f} of their lowest gain, "
                                  "the largest changes of their drift runs")
    for name, params in spans.items():
        params["generator"] = "python3 -m model.span"
        check_reach(name, params)
    return spans


def main(cases=CASES):
    sets = {corner: parameter_sets.load(Path(cases) / f"model_{corner}.json") for corner in CORNERS}
    for corner, params in sets.items():
        gain, bank = gain_and_bank(params)
        print(f"{corner}: gain {gain / 1e6:.1f} MHz/V at VDD/2, band 64 at {bank / 1e9:.4f} GHz")

    for name, params in span_sets(sets).items():
        parameter_sets.save(params, Path(cases) / f"model_span_{name}.json")
        gain, bank = gain_and_bank(params)
        bands = searched_bands(Oscillator(params), float(params["force"]["voltage"][0]))
        print(f"span_{name}: from {params['corner']['name']}, gain {gain / 1e6:.1f} MHz/V at VDD/2, band 64 "
              f"at {bank / 1e9:.4f} GHz, search ends on bands {bands[0]} and {bands[1]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"model span: {error}", file=sys.stderr)
        sys.exit(1)
