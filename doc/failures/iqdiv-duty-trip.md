# iqdiv duty cycle followed the inverter trip points

With a feedback rppd around the first inverter alone, the four CMOS outputs had a duty cycle of 51.5% at tt_1v20_25c, and raising the second inverter's PMOS from 8 um to 10 um moved every output to 44.1%. The first inverter's output was not sharp, so any difference between its trip point and that of the next stage turned into a large shift of the rising and falling crossings. After the divider was resized for the slow corner, the same buffers gave 52.1% at ss_1v14_125c, and a 10% wider second PMOS moved that to 44.5%, because at 1.14 V and 125 C the first inverter only swung from 0.31 V to 0.85 V. The CML amplifier loads were raised from 1.2 kohm to 1.8 kohm for more swing, and the second inverter got its own coupling capacitor and feedback rppd, so each stage switches at its own trip point. A 5% wider second PMOS now moves the duty cycle at ss_1v14_125c by 0.6%. The bench is benches/iqdiv_quadrature.sp with benches/iqdiv_measure.py, and the slow-corner cases were run on a copy of it with 55 fF capacitors in place of the strobe loads.
