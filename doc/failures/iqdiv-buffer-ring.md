# iqdiv buffers rang with feedback from the output

One attempt at the duty cycle took each buffer's feedback rppd (40 kohm) from the CMOS output back to the first inverter's input, so that the output's average was held at the first trip point. That closes a ring of three inverters. The outputs ran near 1 GHz on their own until the divider started, and at ss_1v14_125c the output period still moved between 306 ps and 322 ps 8 ns after the divider had locked at 312.5 ps. With a 21 kohm feedback rppd the buffers locked at a third of the divider rate (937.5 ps period) at that corner. The duty cycle was set without a ring instead, with a feedback rppd around each of the first two inverters. These cases were run with benches/iqdiv_quadrature.sp and with a copy of it that had 55 fF capacitors in place of the strobe loads.
