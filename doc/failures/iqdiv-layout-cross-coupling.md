# I/Q offset from unequal coupling between the phases

With the latches side by side, the first track order (IN, IP, QP, QN from the top, no shield) put IP next to QP over 15 um. The extracted netlist had 2.75 fF between IP and QP against 1.71 fF between IP and QN, 0.84 fF of differential coupling from one phase into the other, and benches/iqdiv_quadrature.sp on the extracted netlist gave 89.69 degrees at tt_1v20_25c against 89.99 degrees on the schematic. A VSS track now runs between the I pair and the Q pair where they overlap, the differential coupling is below 0.3 fF, and each pair jogs once by the same step so that both amplifiers see their own tracks at the same heights. The same bench gives 89.90 degrees at tt_1v20_25c and 90.01 degrees at ss_1v14_125c (20 ns, extracted layout).
