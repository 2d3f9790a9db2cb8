# Pump pulse gain with output cascodes

The third attempt keeps the triode steering switches and puts a saturated cascode between each side of each pair and its output (VCP or the dummy). The cascode's source, and with it the pair's common node and the dac's drains behind the closed bit switches, then stays put while a pulse steps VCP. Its gate bias is a diode at the cascode's current density under a 0.3 V drop from the rail, so the dac keeps its headroom and the cascode its own from about 0.45 to 0.75 V at 1.14 V.

With one cascode sized for code 63 (40 um pmos, 32 um nmos) the pulse bench gave 0.87 / 0.86 / 0.83 at codes 25, 39 and 63 at tt_1v20_25c, but bench pump's match over 0.3 to 0.9 V rose to 7.0% at code 63 at tt and 4.6% at ff_1v26_m40c (0.4% at code 39): the cascode's drop grows with the code, so the dac's headroom does too, while the replica matched the main branch at code 39 only. The cascodes were then split like the dac, with each segment's gate at the bias while its bit is set and off otherwise, so that every code runs them at one density. That brought the match at code 63 to 1.45% at tt, and moving the replica's steering devices to the drop of code 48 brought it to 1.11% at tt and 1.37% at ss_1v14_125c and -40 C (row pump_match_cold, at most 1.5).

A larger dac unit would have put the trimmed codes lower, but with a 9.4 uA unit in place of 8.8 uA the match at code 63 and 0.9 V rose to 2.03% at ss_1v14_125c and -40 C, so the unit stayed at 8.8 uA and R2 went from 15 to 20 kohm instead, which lowers the current that the bandwidth needs by a quarter and puts the trimmed codes at 42 to 47.

The filter was rebalanced at the same time. C1 at 1.0 pF with R2 at 15 kohm raised the gain by about 0.015 for each 0.2 pF, and 1.2 pF would have added about 0.4 dB of peaking at 8 MHz in the linear model. The kept filter has R2 20 kohm, C2 24 pF, C1 0.77 pF and R3 2.5 kohm. Its first pole sits near 10 MHz, about twice crossover, which costs peaking after drift (2.42 dB at ss when cooled from 125 to -40 C, listed as drift-peaking in signoff/pending).

What remains is the pump's own load on VCP. A ramp of VCP at the rate of a pulse at code 63 (0.27 V/ns) takes 55 uA out of 416 uA at ss_1v14_125c, as if 0.2 pF hung on VCP inside the pump, and the charge that this capacitance holds at the end of the second cycle is not counted as charge into the filter. Of the 55 uA, the force switches take 12 (after halving them), the low-pass resistor to the replica 6.5, the dummy amplifier's inputs 3.7 and the cascodes' drains and the off switches most of the rest. With the kept pump and filter the least secant gain, at code 63, is 0.785 at tt, 0.758 at ss and 0.794 at ff (0.83, 0.82 and 0.79 at codes 25, 39 and 63 at tt; bench pump, schematic), short of 0.85, so row pump_pulse_gain stands in signoff/pending with these three attempts as its record.
