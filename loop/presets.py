"""Preset codes and voltages that the whole-loop runs start from, per corner.

The band code puts 6.4 GHz near VTUNE = VDD/2, from the oscillator fit that
bench loop makes at that corner (band 49: 6.4 GHz at 0.6077 V at typical).
The loop runs force VTUNE to VDD/2 before release; vtune here is used only by
the timing run of the whole deck.
"""

PRESETS = {
    "tt_1v20_25c": dict(band=49, icp=39, vtune=0.60),
}
