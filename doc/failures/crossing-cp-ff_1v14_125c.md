# Pump up current runs high at 0.9 V when fast, hot and at 1.14 V

At the crossing ff_1v14_125c (ff MOS, 1.14 V, 125 C, resistors, capacitors and HBT bcs) benches/cp_current.sp gave an up to down mismatch of +1.58% at code 25 and VCP 0.9 V, against the 1.5% that the pump is designed to hold over 0.3 to 0.9 V for codes 25 to 50 (+1.10% at code 39, +10.5% at code 25 and 0.95 V). Below 0.8 V the match stays within 0.52% at codes 25 and 39. At the signed-off corners the worst is 0.61% (doc/pump.rst).

A copy of the bench that prints the operating point of the up-only pump at code 25 showed two causes. The replica node sat 9.8 mV above the filtered VCP at 0.9 V and 24.8 mV at 0.95 V, against 0.6 mV at ff_1v26_m40c and 1.2 mV at ss_1v14_125c. With the input at 0.9 V the NMOS input pair of the replica amplifier had its source at 0.647 V and its drain on the folding node at 0.796 V, so 0.15 V across a pair that needs about four thermal voltages (0.14 V at 125 C), and the amplifier lost its gain once the PMOS half had turned off. The second cause is the up sources themselves. At 1.14 V and 0.9 V they keep only 0.17 to 0.19 V, so they work near triode, and the few millivolts by which the main steering drop at code 25 differs from the replica's (sized at code 39) move the current. That part alone gives +1.28% at code 25 and 0.9 V at ss_1v14_125c_rc_bcs, where the replica node is within 1 mV.

The proposed mend is the replica amplifier's NMOS input pair (xmrnp and xmrnm in spice/cp.sp) at 1 um by 2 um in place of 2 um by 1 um, so the pair's gate-source voltage rises and its drain-source voltage grows at the top of the range. The area and so the threshold mismatch stay the same. In a private copy of the pump, operating points at codes 25, 39, 50 and 63 over 0.25 to 0.95 V (the points of benches/cp_current.sp, schematic) gave a worst of +1.16% at code 25 and 0.9 V at ff_1v14_125c (+0.69% at code 39, +6.0% at code 25 and 0.95 V), and moved no other worst figure by more than 0.02% (tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c against doc/pump.rst, ss_1v14_125c_rc_bcs and ff_1v26_m40c_rc_wcs against the crossing run). The halved transconductance of the pair changes the replica loop, so its phase margin and the start-up time of benches/cp_start.sp must be measured again before the change is kept. Those runs and the slow and cold case were not made with the mend. Sensing the main up node in place of VCP was also tried in the same copy and was rejected, because at code 25 the up current collapsed below 0.5 V.

The mend is now in spice/cp.sp. With it the replica loop, broken at the amplifier's input in a copy of the pump (code 39, VCP 0.3, 0.6 and 0.9 V, schematic, diagnostic), crosses unity between 0.86 and 5.3 MHz with 66 degrees or more of phase margin at tt_1v20_25c, ss_1v14_125c, ff_1v26_m40c, ss_1v14_m40c and ff_1v14_125c, against 1.19 to 6.21 MHz and 64 degrees or more with the old pair, and its loop gain at 0.9 V and ff_1v14_125c rose from 24 to 28 dB. benches/cp_start.sp gives the pump ready after 1069, 1197 and 881 ns at tt, ss and ff, against 1044, 1158 and 864 ns (schematic); the pump is parked for the first 30 us of calibration. ``python3 -m crossings.run --case ff_1v14_125c --block cp`` now passes cp_current with +1.14% at code 25 and 0.9 V (+0.29% at code 39 and VDD/2, code 63 +1.35% at 0.3 V) and cp_force with +1.33 mV, and bench pump gives 0.87% at ss_1v14_125c moved to -40 C and 0.91, 1.42 and 1.07% at tt, ss and ff at their own temperatures, over codes 25 to 63 (``signoff sim``, schematic).
