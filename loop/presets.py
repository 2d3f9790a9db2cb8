"""Preset codes and voltages that the whole-loop runs start from, per corner.

The band code and the VTUNE preset put the oscillator near 6.4 GHz; they
come from the oscillator bench at that corner.
"""

PRESETS = {
    "tt_1v20_25c": dict(band=49, icp=39, vtune=0.60),
}
