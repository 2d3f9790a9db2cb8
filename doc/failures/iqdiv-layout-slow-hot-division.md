# Drawn iqdiv did not divide at the slow hot corner

The first floorplan placed the latches 28 um apart over a shielded cross-coupling bus of 35 um, with the output amplifiers below the bus and straight 40 um feedback resistors in the buffers. Its extracted netlist carried 34.7 to 35.1 fF of wiring on each of IP, IN, QP and QN. benches/iqdiv_quadrature.sp, run with build/extracted/iqdiv.spice in place of spice/iqdiv.sp, divided at tt_1v20_25c (89.95 degrees) but not at ss_1v14_125c, where the differential swing stayed near 90 mV and the buffers ran at their own rate. The schematic at ss_1v14_125c with 15 fF added to each CML node still divides with 0.233 V of swing (25 fF: 0.152 V), so the bus and its long drops were the cause. The latches now sit side by side in the middle with each amplifier outboard of its own latch, the tracks run only between them, and the tail track lies between the OUTN and OUTP tracks of each row. Each CML node now carries 18.1 to 19.4 fF, and the same bench over 20 ns divides at ss_1v14_125c with 0.173 V of swing and 90.01 degrees (extracted layout).
