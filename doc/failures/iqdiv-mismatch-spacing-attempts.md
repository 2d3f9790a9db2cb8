# iqdiv spacing under mismatch: where the spread sits and two resizing attempts

The spread was split on the iqdiv schematic in the deck of bench iqdiv (python3 -m iq.block), with a sine tank through 180 ohm a side, both div2 loads and the strobe loads. To match the drawn wiring, 19 fF was added to each of IP, IN, QP and QN and 11 fF to clk_p and clk_n. This gives a divider swing of 0.184 V at ss_1v14_125c, against 0.173 V on the extracted netlist. Every run used mismatch seeds 1 to 30 at tt_1v20_25c with a 4.75 ns settle (8 ns for the variants with larger coupling capacitors). Mismatch was applied only inside iqdiv, and within it only to the named group, with mm_ok=0 on every other MOS and rppd instance. Note that mm_ok=0 also skips that instance's random draw, so one seed does not give the same draws in two groupings and only the spreads can be compared.

| Mismatch in | Spacing range (deg) | Spacing sigma (deg) | P/N skew sigma, CK0 / CK90 (deg) | Duty range (%) |
|---|---|---|---|---|
| all of iqdiv | 83.37 to 97.14 | 2.50 | 2.56 / 2.24 | 49.26 to 51.31 |
| latches, clock switches and clock bias | 87.96 to 91.90 | 0.82 | 0.25 / 0.23 | 50.10 to 50.41 |
| output amplifiers | 89.13 to 90.91 | 0.32 | 0.37 / 0.31 | 50.19 to 50.33 |
| first buffer inverter and its feedback rppd | 85.21 to 95.04 | 1.92 | 2.08 / 1.58 | 50.16 to 50.37 |
| second buffer inverter and its feedback rppd | 86.13 to 93.37 | 1.39 | 1.56 / 1.09 | 49.77 to 50.94 |
| output inverter | 86.41 to 93.42 | 1.17 | 1.36 / 0.95 | 49.81 to 50.73 |

The three inverter stages of the buffers set most of the spread, and each of them alone puts samples outside 88.5 to 91.5 degrees. The divider adds an I to Q error of 0.8 degree sigma that is common to both polarities. With all of iqdiv varied, seed 2 gave no figure because CK0_P never toggled after gmin and source stepping had failed and the bounded transient operating point had been used. The buffer edges are slow. The first inverter's output swings 0.17 to 1.03 V with 54 to 60 ps transitions (20 to 80%) and the second 0.05 to 1.15 V, so a few percent of drive mismatch moves an edge by about a picosecond. A DC check of single devices at 0.6 V gate and drain (20 seeds) explains why widening alone does little. The kit draws the length mismatch once per instance, whatever its width, so a 0.13 um device keeps about 2.3% current spread from length alone at 2 um or 8 um. A 4 um by 0.26 um device shows 0.1% from length and 3.05% in all, against 5.14% for 8 um by 0.13 um.

Attempt 1 (longer buffers) drew every buffer inverter at 0.26 um with twice the width, so the drive stays the same and the length term drops out. The coupling capacitors were raised to 180 fF and 320 fF and the feedback rppd cut to 7 kohm, so that the inputs settle within the window. Without mismatch it gives 89.97 to 90.01 degrees and a duty of 49.95 to 50.00%. With mismatch the spacing was 82.81 to 94.68 degrees (sigma 2.06, 4 of 30 samples inside the row), and the duty moved out to 47.16 to 51.96% (sigma 0.95, against 0.35 for the drawn sizes). iqdiv power rose from 6.53 to 7.72 mW on this deck, and the larger MIM capacitors and devices add an estimated 1100 um2 to the 6187 um2 cell. The fourfold gate capacitance slows the edges about as much as the matching improves, and the output inverter at 0.26 um gives a less sharp final edge, which widens the duty spread.

Attempt 2 (P and N alignment) added cross-coupled inverters (2 um and 4 um at 0.26 um) between the second-stage outputs of CK0_P and CK0_N, and likewise for CK90, to attempt 1. Only 4 of 30 samples divided cleanly in the window. The others showed cycles of 305 to 320 ps against 312.5 ps, because the cross-coupled pair fights the self-biased second stage and pulls its bias off the trip point. The 4 samples that did divide lay between 78.1 and 99.4 degrees. No third attempt was run.

At ss_1v14_125c without mismatch, the divider swing with the added wiring is 0.184 V on the drawn sizes. It rises to 0.269 V when the clock replica is fed 65 uA instead of 50 uA (clock switches 1.3 times the current, loads unchanged). Spacing stays at 89.96 to 90.03 degrees and duty at 50.16 to 50.19%, while iqdiv power at that corner rises from 5.06 to 5.60 mW. The same current with 400 ohm loads did not reach an operating point. Neither attempt meets the rows. Resizing the inverter chains trades edge rate against matching and does not close the required factor of about five in sigma, so the buffer structure must change (for example differential CML stages nearer to the outputs, or a trim) before a variant is drawn.

The 65 uA case is now drawn, as a narrower replica (xnreplica 0.92 um in place of 1.2 um) that gives the clock switches the same 0.54 mA. On the extracted block with the oscillator (bench iq, 30 samples, `signoff sim` with the window at 4.75 ns at tt and ff) it gives 84.96 to 95.24 degrees at tt (sigma 3.30) and 85.07 to 95.05 at ff (sigma 3.14), duty 49.34 to 50.86% and 50.47 to 51.09%, and at ss 29 of 30 samples divide, with 71.3 to 115.7 degrees and 37.1 to 56.3%. Without mismatch bench iqdiv gives 90.20 to 90.53 degrees. The clean-clone run of b6fdaa5 (window at 4 ns at tt and ff) gave 84.89 to 95.28 degrees at tt and 85.92 to 95.02 at ff, and the same figures at ss. It mends division at ss, not the spread.
