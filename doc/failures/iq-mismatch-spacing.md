# I/Q spacing spread of the extracted iqdiv under mismatch

Bench iq with 30 mismatch samples at tt_1v20_25c (`signoff sim -j 4 build/cfg/iq_dev.toml iq`, extracted iqdiv of 00:02, band 40 at 0.6052 V) put the worst output spacing of every sample outside 88.5 to 91.5 degrees, from 85.40 to 96.38 degrees with a standard deviation of 3.5 degrees, while the duty cycle stayed within 48.93 to 50.62%. ff_1v26_m40c gave 85.45 to 95.81 degrees and 50.15 to 50.85%. The same deck without mismatch gives 91.45 degrees at tt. Split into parts, the tt samples carry a skew between the P and N output of one phase (CK0_N after CK0_P less 180 degrees) with a standard deviation of 1.9 degrees (2.3 for CK90) and an I to Q error common to both polarities of 1.9 degrees, so the single-ended buffer chains and the divider both contribute. Seeds 1 and 2 with the HBT mismatch left out gave 87.02 and 94.84 degrees, and seed 1 with the HBT mismatch alone gave 91.45 degrees, so the 10% area spread of the oscillator's HBTs is not the cause. The likely cause is the Vt mismatch of the small devices in the four single-ended buffer chains (2 um by 0.13 um inverters) and of the output amplifier pairs, which shifts each chain's edges by a few ps against the others. The fix belongs to the divider and buffer design (larger or differential buffer input stages, or a trim) and is open.
