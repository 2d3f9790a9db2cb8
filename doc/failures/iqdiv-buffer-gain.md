# iqdiv CMOS buffers did not switch from the divider swing

The first CMOS buffers took the divider outputs through 60 fF into a 1 um and 2 um inverter biased at its trip point by a feedback rppd. At tt_1v20_25c the divider ran, but the buffer outputs only moved between 0.93 V and 1.21 V. The first inverter's input swung from 0.48 V to 0.73 V and its output by about the same amount, so its gain at 3.2 GHz was near 1, because at a 0.62 V trip point these devices carry only about 15 uA/um. A CML amplifier per phase, fed from IBBUF with 0.6 mA and 1.2 kohm loads, now drives the buffers, and the first inverter was enlarged to 2 um and 4 um, which gives rail-to-rail outputs. The bench is benches/iqdiv_quadrature.sp.
