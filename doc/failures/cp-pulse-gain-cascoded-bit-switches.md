# Pump pulse gain with cascoded bit switches

The second attempt added to the saturated steering switches a cascode level on the bit switches: a set bit's switch gate sat at a bias (vbcp, vbcn) instead of the far rail, so that the bit switch shields the dac unit's large drain from the common node. C1 was still 0.6 pF. The second-cycle charge of the pulse bench (schematic, scratch copy of the pump) gave secant gains of 0.83, 0.80 and 0.73 at codes 25, 39 and 63 at tt_1v20_25c, 0.80, 0.75 and 0.68 at ss_1v14_125c and 0.85, 0.81 and 0.74 at ff_1v26_m40c, with DC currents at VDD/2 of 288, 448 and 721 uA at tt. That is no better than the saturated switches alone: the two stacked saturated devices took the dac's headroom, and the common node, with the steering and bit-switch drains on it, still moved with VCP above mid-rail.

The attempt was not kept. The lesson carried into the output cascodes was to keep a single saturated device between the steering pair and VCP, and to give the dac its headroom from a bias that tracks the cascode's own threshold.
