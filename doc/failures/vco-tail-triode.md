# Oscillator tail starved by the first replica base bias

The first half-circuit replica fed a diode-connected npn13G2 (Nx 1, 25 uA from a PMOS mirror) over a 3.6 kohm resistor and a 1.25 times copy of the 100 um tail, and the bench took IBVCO from the bias block instead of a fixed 100 uA. `python3 benches/vco_sweep.py --corner ss_1v14_125c --temp -40 0:0.9 127:0.3 49:0.6` then read a tail drain of 0.072 to 0.075 V at its lowest, and at ss_1v14_125c and 125 C the oscillator did not start (0.011 V differential at band 49 after 8 ns, 1.17 mA). A DC sweep of the tail from its mirror showed the cause. The 100 um tail at 2.5 mA carries only 74% of its 0.4 V current at 0.12 V at ss and -40 C and 58% at 125 C, so a drain near 0.12 V starves it. The replica diode also ran at a twelfth of the pair's emitter density, 58 mV of VBE below the pair at -40 C and more when hot, and a second try at 12.5 uA left a 0.049 V drain and no oscillation at 125 C. The tail is now 300 um at 75 times an IBVCO of 25 uA, so it reaches 80% of its current at about 0.13 V. The replica diode runs at 25 uA over 10 kohm and an 8 um tail copy held in triode at half its share, the pair is Nx 6, and IBVCO is half constant-gm, so the resistor drop follows the replica's VBE gap with temperature. The osc bench now reads a tail drain of at least 0.145 V over the bands in use at ss and -40 C.
