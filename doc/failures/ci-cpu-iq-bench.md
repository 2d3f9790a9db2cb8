# CI over its CPU budget once bench iq and the extracted iqdiv came in

With the drawn iqdiv in every bench and bench iq added (30 mismatch samples of the transistor oscillator at each of three corners), .ci/run on a clean clone took 190.5 CPU minutes with nothing else on the machine and 217.7 while other work shared it, against 180. Bench iq cost about 55 of them: 12.1 at tt, 16.4 at ff and about 26 at ss. At ss the drawn wiring (18 to 19 fF on each CML node) had halved the divider's swing (0.173 V), so the bench waited 10 ns before its window and 14 of 30 samples still did not divide cleanly. Every sample also solved the deck without mismatch first (3.4 CPU s), as a starting guess that only some seeds need.

Fix: the clock replica xnreplica is drawn at 0.92 um in place of 1.2 um, so that the clock switches rest at 0.54 mA rather than 0.42 mA from the same 50 uA. Bench iq at ss then gave a figure for 29 of 30 samples, and the worst figures of 30 samples at 6 ns lie within 1.2 degrees and 0.5% (distance from 90 degrees and 50%) of those at 10 ns, so the ss window opens at 6 ns. The deck without mismatch is now solved only when a sample's own run stops (2 of 30 at ss, none at tt and ff). Bench iq then took 11.9, 12.9 and 11.3 CPU minutes at tt, ff and ss (`signoff sim` with the lock's configuration, 4 workers, three corners run two at a time). Bench model's curve points stop at 6 ns in place of 8 ns, which took 44 CPU s off the fit at tt, and the planted model fault takes the same off.
