"""Band and pump codes that bench loop starts from at each corner.

The band is the one whose oscillator, loaded as in the loop and fitted as
bench loop fits it, puts 6.4 GHz nearest VDD/2 at the corner. Its frequency is
taken with the 5 ps trapezoidal lag removed. The pump code follows the logic's
trim rule from the same fit, ICP = round(K / (N5 - N3)) with the logic's
K = 3300 and N5 - N3 = (f(5VDD/8) - f(3VDD/8)) * 768 / (4 * 200 MHz) taken as a
whole count. Both come from `python3 -m loop.run_loop --survey BAND ...` at
the corner (schematic, the oscillator with the base-bias replica and varactor
slices; fits read over 6 to 8 ns at tt and ff and over 9 to 11 ns at ss).

| Corner | f(VDD/2) of the surveyed bands (GHz) | Fit of the chosen band (V, GHz) | 6.4 GHz at | N5 - N3 | ICP |
|---|---|---|---|---|---|
| tt_1v20_25c | 41: 6.4039, 42: 6.3964, 43: 6.3883 | 0.4507 6.3668, 0.6006 6.3964, 0.7505 6.4320 | 0.6168 V | 62.6 | 52 |
| ss_1v14_125c | 4: 6.4037, 5: 6.3944, 6: 6.3860 | 0.4278 6.3730, 0.5702 6.4037, 0.7126 6.4371 | 0.5537 V | 61.6 | 53 |
| ff_1v26_m40c | 85: 6.4046, 86: 6.3981, 87: 6.3911 | 0.4728 6.3699, 0.6301 6.3981, 0.7876 6.4321 | 0.6398 V | 59.7 | 55 |
"""

PRESETS = {
    "tt_1v20_25c": dict(band=42, icp=52),
    "ss_1v14_125c": dict(band=4, icp=53),
    "ff_1v26_m40c": dict(band=86, icp=55),
}
