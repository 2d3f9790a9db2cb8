# Dummy buffer compensated at its folding node

The first two-stage dummy buffer took its 1 pF compensation capacitor from the dummy to the source of the output-side folding transistor. That node carries only 5 to 7 uA, so it is about 12 kohm and not a low-impedance point, and the capacitor closed a local loop that peaked near 60 MHz. The buffer's loop gain crossed 0 dB a second time at 93 MHz with -184 degrees of phase at 0.6 V (tt_1v20_25c, an AC run of a copy of the pump with the buffer's loop broken at its feedback gates, diagnostic only and not kept as a bench). The capacitor (now 0.8 pF) is taken from the first-stage output through 30 kohm of rppd instead, which puts a zero below the output pole, and the same diagnostic gives a phase margin of 62 degrees or more and a gain margin of 12 dB or more at 0.3, 0.6 and 0.9 V at the three corners. The closed-loop peaking from VCP to the dummy is 0.54 dB or less (benches/cp_dummy.sp).
