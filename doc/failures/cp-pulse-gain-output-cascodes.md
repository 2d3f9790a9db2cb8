# Pump pulse gain with output cascodes

The third attempt keeps the triode steering switches and puts a saturated cascode between each side of each pair and its output (VCP or the dummy). The cascode's source, and with it the pair's common node and the dac's drains behind the closed bit switches, then stays put while a pulse steps VCP. Its gate bias is a diode at the cascode's current density under a 0.3 V drop from the rail, so the dac keeps its headroom and the cascode its own from about 0.45 to 0.75 V at 1.14 V.

With one cascode sized for code 63 (40 um pmos, 32 um nmos) the pulse bench gave 0.87 / 0.86 / 0.83 at codes 25, 39 and 63 at tt_1v20_25c, but bench pump's match over 0.3 to 0.9 V rose to 7.0% at code 63 at tt and 4.6% at ff_1v26_m40c (0.4% at code 39): the cascode's drop grows with the code, so the dac's headroom does too, while the replica matched the main branch at code 39 only. The cascodes were then split like the dac, with each segment's gate at the bias while its bit is set and off otherwise, so that every code runs them at one density. That brought the match at code 63 to 1.45% at tt, and moving the replica's steering devices to the drop of code 48 brought it to 1.11% at tt and 1.37% at ss_1v14_125c and -40 C (row pump_match_cold, at most 1.5).

C1 went from 0.6 to 1.0 pF, which halves little of the loss: each 0.2 pF step of C1 bought about 0.015 of gain, while the first pole moved towards crossover and peaking rose (1.2 pF would have added about 0.4 dB at 8 MHz in the linear model), so R3 went to 2.5 kohm to return the phase and C2 to 28 pF.

What remains is the pump's own load on VCP. A ramp of VCP at the rate of a pulse at code 63 (0.27 V/ns) takes 55 uA out of 416 uA at ss_1v14_125c, as if 0.2 pF hung on VCP inside the pump, and the charge that this capacitance holds at the end of the second cycle is not counted as charge into the filter. Of the 55 uA, the force switches take 12 (after halving them), the low-pass resistor to the replica 6.5, the dummy amplifier's inputs 3.7 and the cascodes' drains and the off switches most of the rest. The secant gains with the kept pump are in doc/pump.rst; the least, at code 63, is 0.83 at tt, 0.80 at ss and 0.84 at ff, short of 0.85, so row pump_pulse_gain stands in signoff/pending with these three attempts as its record.
