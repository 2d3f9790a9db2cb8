# Replica amplifier offset at the range ends

With an ideal follower on the dummy the zero crossing at 0.3 V was still -12.0 ps at ss_1v14_125c and -11.0 ps at ff_1v26_m40c (benches/cp_charge.sp, schematic). The replica amplifier had the fault of the first dummy buffer: its two complementary halves each carry their own offset, and the replica node sat 31 mV above the filtered VCP at 0.3 V at tt_1v20_25c, 73 mV at ff_1v26_m40c and about 9 mV at 0.6 V (a DC sweep at code 39 in a copy of benches/cp_dummy.sp that prints the replica node). The replica steering had been sized around that offset at VDD/2, and toward 0.3 V up and down drifted apart by up to 3.4% (benches/cp_current.sp, ff_1v26_m40c). The replica amplifier is now a folded stage of the dummy buffer's kind that shares its cascode bias, and the replica up steering switch was narrowed from 2.4 to 1.6 um to match up and down again at code 39. With a plain 1.2 pF Miller capacitor it slowed the start-up from EN (vbp settled in 606 ns against 492 ns at tt, benches/cp_start.sp), and doubling its current with 2.4 pF left the pump ready only after 1237 ns against 1007 ns at ss_1v14_125c, because the replica node swings by several hundred millivolts at start-up and the larger capacitor takes that swing from the slewing current. The Miller capacitor is now 1 pF in series with 20 kohm of rppd, which keeps the replica loop's unity-gain frequency between 1.2 and 6.2 MHz with 70 degrees or more of phase margin (an AC run with the loop broken at the replica amplifier's input, diagnostic only), and the pump is ready after 584, 614 and 574 ns at tt, ss and ff against 722, 1007 and 642 ns before. The replica node now stays within 1.25 mV of the filtered VCP from 0.3 to 0.9 V, and up and down match within 0.61% over 0.3 to 0.9 V and codes 25 to 50 at the three corners (benches/cp_current.sp, schematic).
