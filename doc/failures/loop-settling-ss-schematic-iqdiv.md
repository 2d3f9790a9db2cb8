# Bench loop's oscillator fit at the slow corner without signoff's netlist

``python3 -m loop.run_loop --only settling`` at ss_1v14_125c outside signoff, where the netlist holds the iqdiv schematic, stopped in its first oscillator fit: band 2 at 3/8 of VDD gave "Timestep too small; initial timepoint: trouble with xbias.xq1" and no operating point. The preset band and code come from fits with the extracted iqdiv, and under ``signoff sim`` of bench loop the same fit runs. The settling runs at ss were therefore made through ``signoff sim`` with a configuration in build/ that runs bench loop's command with ``--only settling``, as the Makefile's iq-low target does for bench iq. Not mended: a schematic-only run of bench loop at ss needs the extracted divider or a start of its own for that fit.
