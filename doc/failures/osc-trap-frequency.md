# Oscillator frequency read low by trapezoidal integration

The oscillator bench first read its frequencies straight from the zero crossings of the tank voltage, and the reading depended on the time step. The bench's point deck at band 50, VTUNE 0.6 V and tt_1v20_25c (5 ns, schematic, loaded by iqdiv) read 6.3948, 6.3906, 6.3847 and 6.3771 GHz at steps of 2, 3, 4 and 5 ps, so the 3 ps steps used across the project leave the tank 7.6 MHz (0.12%, about one band step) slow. The trapezoidal rule advances a phase step of w*h by 2*atan(w*h/2), a known lag of about (w*h)^2/12. The bench now takes the circuit's frequency as tan(pi*f*h)/(pi*h) from the simulated f and the steps of its own window, which gives 6.3982 to 6.3985 GHz over the same four steps, and it runs at 5 ps to halve its CPU time. Note that the oscillator fit of bench loop and benches/vco_tran.sp still read about 0.12% low at 3 ps.
