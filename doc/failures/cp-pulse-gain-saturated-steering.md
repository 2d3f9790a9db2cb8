# Pump pulse gain with saturated steering switches

The first attempt at the pump's charge in pulses kept the triode bit switches and drove the steering switches between off and a bias level instead of the far rail (gate low level about 0.25 V for the pmos pair, high level about 0.95 V for the nmos pair), so that each switch that is on works as a saturated common-gate stage and its source, the pair's common node, no longer follows VCP. C1 was still 0.6 pF. Charge into the real filter in the second cycle of a pulse (pulse bench, schematic, scratch copy of the pump) gave a secant gain of about 0.84 at code 39 and 0.75 to 0.76 at code 63 at tt_1v20_25c (-35.6 and +39.6 fC at code 39, -55.2 and +54.7 fC at code 63 for -100 and +100 ps), 0.70 at code 63 at ss_1v14_125c and 0.77 at ff_1v26_m40c, against 0.55 to 0.65 for the pump with triode steering.

At 1.14 V a steering switch cannot stay saturated over the control range: with the dac's own headroom and the bit switch's drop the pmos switch leaves saturation once VCP is above about 0.6 V, where the common node follows VCP again, and its bias rails take the gate charge of every edge. The attempt was not kept. The output cascodes that replaced it hold the common nodes over 0.45 to 0.75 V and leave the steering gates on the rails (cp-pulse-gain-output-cascodes.md).
