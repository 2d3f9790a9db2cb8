# Disabled pump leaves its up-source gate floating when slow and cold

At the crossing ss_1v14_m40c (ss MOS, 1.14 V, -40 C, resistors, capacitors and HBT wcs) benches/cp_current.sp did not run. Every point of the DC sweep failed Newton, gmin and source stepping and was reached only through the transient operating point, and at every code that also failed between 0.26 and 0.42 V with a time step too small at node ibcp, so each sweep was aborted. The run took 80 minutes, and ngspice reported errors. On the points it reached, the disabled pump put 0.29 to 0.49 uA into VCP, against 0.18 nA at tt_1v20_25c.

The bench holds four pumps, and the one with EN low causes it. A copy of the deck with only the disabled pump failed in the same way (30 failed gmin steps and 9 transient operating points over a sweep of 15 points), while a copy with the three enabled pumps alone converged at every point in 14 s. With EN low, the replica amplifier's tails are off and nothing drives vbp, the gate of the up sources, so its voltage is set by leakage alone. At -40 C and ss that leakage is too small to give the solver a usable operating point, and in the circuit it leaves the up sources' state while disabled undefined. pbias, nbias and vbn each have a small device that holds them at a rail when EN is low, but vbp has none.

The fix is one PMOS of 0.5 um by 0.13 um in spice/cp.sp (xmvbpoff) from VDD to vbp with its gate on EN, of the kind of xmpboff, which holds the up sources off while the pump is disabled. With it, benches/cp_current.sp ran at ss_1v14_m40c and gave a worst up to down mismatch of -0.74% (code 25, 0.57 V), 319.7 uA at code 39 and VDD/2 with -0.20%, and 3 pA from the disabled pump into VCP. At tt_1v20_25c it gave the figures of doc/pump.rst to the last digit, with 0.72 nA from the disabled pump against 0.18 nA without the device, still inside the 1.1 nA that doc/pump.rst gives. The start-up from EN now begins with vbp at VDD, so the replica loop takes longer to settle: benches/cp_start.sp gives the pump ready after 1044, 1158 and 864 ns at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, against 584, 614 and 574 ns before (schematic). The pump is parked for the first 30 us of calibration, so the longer start costs no lock time. Rows pump_match_cold and pump_disabled_cold (bench pump, benches/cp_match.sp) now hold the case at ss_1v14_125c moved to -40 C.
