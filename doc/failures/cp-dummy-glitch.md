# Dummy node disturbed by the up and down skew

With the dummy held within 0.3 mV of VCP at DC and 2 pF on the node, the zero crossings of benches/cp_charge.sp were still -13.0, -3.7 and -8.6 ps at 0.3, 0.6 and 0.9 V (tt_1v20_25c, schematic), against -8.4, -3.0 and +0.4 ps for a diagnostic copy with an ideal follower on the dummy. The down pair switches 20 to 60 ps ahead of the up pair, so at each edge one current runs into the dummy alone and moves it by about 10 mV at 0.3 V and 17 mV at 0.9 V, far faster than any buffer can follow. At the range ends the triode pair's common node carries that step onto VCP when it switches, and because the buffer holds the mean of the dummy at VCP, the node also sits about 1 mV low between pulses. The excess charge over the ideal follower fell in proportion to the capacitance (2.1, 1.1 and 0.55 fC a cycle at 0.3 V for 2, 4 and 8 pF at tt, in copies of the bench run to the twelfth cycle). Once the rebuilt replica amplifier removed the up current error that had partly cancelled this at 0.9 V, 4 pF left -15.5 ps at 0.9 V at ss_1v14_125c, so the dummy capacitor is now 8 pF and the zero crossings are within 10.7 ps at the three corners.
