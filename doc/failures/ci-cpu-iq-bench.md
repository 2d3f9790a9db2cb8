# CI over its CPU budget once bench iq and the extracted iqdiv came in

With the drawn iqdiv in every bench and bench iq added (30 mismatch samples of the transistor oscillator at each of three corners), .ci/run on a clean clone took 190.5 CPU minutes with nothing else on the machine and 217.7 while other work shared it, against 180. Bench iq cost about 55 of them: 12.1 at tt, 16.4 at ff and about 26 at ss. At ss the drawn wiring (18 to 19 fF on each CML node) had halved the divider's swing (0.173 V), so the bench waited 10 ns before its window and 14 of 30 samples still did not divide cleanly. Every sample also solved the deck without mismatch first (3.4 CPU s), as a starting guess that only some seeds need.

First fix: the clock replica xnreplica is drawn at 0.92 um in place of 1.2 um, so that the clock switches rest at 0.54 mA rather than 0.42 mA from the same 50 uA. Bench iq at ss then gave a figure for 29 of 30 samples, and the worst figures of 30 samples at 6 ns lie within 1.2 degrees and 0.5% (distance from 90 degrees and 50%) of those at 10 ns, so the ss window opens at 6 ns. The deck without mismatch is solved only when a sample's own run stops (2 of 30 at ss, none at tt and ff). Bench model's curve points stop at 6 ns in place of 8 ns. The clean-clone run of 97520ef with these took 179.5 CPU minutes (2590 s wall): bench loop 67.5, iq 36.9, model 21.4 and its planted fault as much again, osc 20.4, spur 3.9 and its fault 3.9, logic 1.7 and its fault 1.7, as each bench printed them.

That left almost no margin, and a machine shared with other work had measured 14% more. Second fix, each change checked against the run before at one corner or more: bench iq opens its window at 4 ns in place of 4.75 ns at tt and ff (the worst figures of 30 samples move by at most 0.12 degree and 0.05%); bench osc starts the tank 20 mV off balance a side and reads the 1 to 3 ns window of a 3 ns run (every figure at the three corners within 1.4 MHz, 1.2 mV, 0.02 of gain spread, 4.3 mV of drift margin and 2% of overlap of the 4 ns run, about 8% less CPU time); and bench model no longer fits the 200 MHz band at the other temperature ends, which only printed notes of the bandwidth after a drift; `make model-drift` runs that outside CI.

The clean-clone run of b6fdaa5 with both fixes took 174.4 CPU minutes (2488 s wall on eight cores): bench loop 64.8, iq 35.3, model 20.4 and its planted fault about as much again, osc 16.3, spur 4.5 and its fault about as much, logic 2.1 and its fault about as much. The same bench measured 10 to 20% apart between runs, with what else shared the machine, so the margin to 180 is small, and bench iq's 90 transistor-oscillator samples and bench loop's transistor runs remain the largest parts.

A second clean-clone run, of 4ed1f59 (the same benches; only bench iqdiv's settle lookup was rewritten, and every figure came out the same), took 189.4 CPU minutes (2686 s wall), with nothing else on the machine: loop 66.0, iq 39.0, model 24.1, osc 20.8, spur 5.3. The budget is therefore not held reliably, and it stays open in signoff/pending.

With benches flow (the logic through OpenROAD, about 8 CPU minutes on one thread) and pump (the slow and cold crossing of the pump) added, the clean-clone run of 50b5d94 took 187.5 CPU minutes (2499 s wall on eight cores): bench loop 67.8 (21.4 to 24.0 a corner, as the bench printed it), iq about 40 in ngspice alone, model 24.0 and its planted fault about as much again. The budget stays open in signoff/pending.
