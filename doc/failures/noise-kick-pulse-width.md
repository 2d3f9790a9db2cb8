# Charge kicks that stayed on

The first kicked oscillator transient (tt_1v20_25c, band 49 of the first oscillator, 0.6077 V) showed a phase jump of about 0.9 ps at the first kick and an equal jump the other way nineteen kicks later, while the kicks between moved the phase by 30 to 100 fs. The kicks were a `pulse` source with a pulse width of zero, and ngspice then holds the peak rather than falling at once: a test deck with 1 mA and 4 ps edges delivered 98 fC in the first 200 ps where 4 fC was meant. Placing the kicks after a `stop` and `alter` also lost their breakpoints, so the time step stepped over them. The kicks are now triangles in a PWL source written before the run, at random points of their cycles so that no frequency bunches them, with random signs so that what the integrator leaves at each corner is fitted apart from the sensitivity. With 24 kicks six cycles apart and 25 fF in place of the divider, the first harmonic of the sensitivity came to 1.31e12 rad/C, against 1.30e12 rad/C from 32 kicks ten cycles apart with a 1 ps step and reltol 1e-4.
