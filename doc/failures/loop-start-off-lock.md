# Transistor run started off lock

The transistor run forced VTUNE to VDD/2 through FRC during a 14 ns probe and released it a cycle before counting, while the fitted lock voltage at tt_1v20_25c was 0.6077 V (first-cut oscillator, band 49), so the counted cycles included the pull-in. Over ten cycles a 15.6 ps move of the edge error is already a ratio error of 0.01. Presetting VCP, VTUNE and the C2 node at the lock voltage does not survive FRC, because the force switch pulls VCP to its tap within a few ns through about 8.5 kohm, and at the run's 5 ps steps the simulated tank runs 0.33% slow, so its lock voltage lies about 0.1 V above the VDD/2 tap. The run now keeps FRC low throughout and presets the three nodes and the pump's slow copy of VCP at the lock voltage. A first pass with REF low finds the first FDIV edge, and a second pass repeats the start with REF edges from that edge on. Three more faults showed on the way. The pfd's DN flop, whose clock is high at the operating point, kept its master's state although its Q started at 0, and DN pulled VCP from 0.694 to 0.026 V before the first edge, so both latches of both pfd flops are now initialised. The oscillator's start pushes charge into VTUNE through the varactor, which left VCP 3.2 mV above the C2 node and VTUNE still falling when the step was applied, so the second pass starts VTUNE and VCP lower by the level that this charge reached in the first pass. The lock voltage read off the chord between two fit points left the oscillator 0.9 MHz fast and the edge error falling by 0.75 ps a cycle, because the varactor's gain falls along the fit, so it is now read off the parabola through the three points. Last, the settling run's settled error, at which the first REF edge is aimed, is not the whole deck's own lock point: at tt_1v20_25c the settling run settled at -10.7 ps, while the filter charge of the counted events in the transistor run crossed zero at -20.3 ps, because the real div4 buffer drives FDIV and the pump works at the higher VCP of the 5 ps tank. A correction judged against the settling run's offset came out with the wrong sign once for that reason. The correction is now judged from the charge that each counted event leaves in the filter against its edge error, which must rise with a slope clearly above its standard error (0.253 fC a ps at tt_1v20_25c). In that run VCP started within 0.01 mV of the C2 node, and the edge error moved by 2.9 ps over the ten cycles.
