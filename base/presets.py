"""Band and pump codes that bench loop starts from at each corner.

The band is the one whose oscillator, loaded as in the loop and fitted as
bench loop fits it, puts 6.4 GHz nearest VDD/2 at the corner. Its frequency is
taken with the 5 ps trapezoidal lag removed. The pump code follows the logic's
trim rule from the same fit, ICP = round(K / (N5 - N3)) with the logic's
K = 2590 and N5 - N3 = (f(5VDD/8) - f(3VDD/8)) * 768 / (4 * 200 MHz) taken as a
whole count, and vtune is the fit's 6.4 GHz voltage. All come from
`python3 -m loop.run_loop --survey BAND ...` at the corner (the oscillator with
the base-bias replica and varactor slices in schematic, loaded by the
extracted iqdiv; fits read over 9 to 11 ns). The extracted divider loads the
tank more than its schematic did, which moved the chosen bands two codes down
(42, 4 and 86 before).

| Corner | f(VDD/2) of the surveyed bands (GHz) | Fit of the chosen band (V, GHz) | 6.4 GHz at | N5 - N3 | ICP |
|---|---|---|---|---|---|
| tt_1v20_25c | 38: 6.4120, 39: 6.4038, 40: 6.3989 | 0.4503 6.3691, 0.6002 6.3989, 0.7501 6.4344 | 0.6052 V | 63 | 41 |
| ss_1v14_125c | 0: 6.4256, 1: 6.4162, 2: 6.4078 | 0.4278 6.3769, 0.5702 6.4078, 0.7126 6.4413 | 0.5354 V | 62 | 42 |
| ff_1v26_m40c | 82: 6.4137, 83: 6.4067, 84: 6.4001 | 0.4728 6.3719, 0.6301 6.4001, 0.7876 6.4342 | 0.6295 V | 60 | 43 |
"""

PRESETS = {
    "tt_1v20_25c": dict(band=40, icp=41, vtune=0.6052),
    "ss_1v14_125c": dict(band=2, icp=42, vtune=0.5354),
    "ff_1v26_m40c": dict(band=84, icp=43, vtune=0.6295),
}
