# Spur bench operating point at the slow corner

The first spur runs at ss_1v14_125c stopped before the transient, because ngspice found no operating point for the settling deck (transistor refbuf, pfd, cp, lpf and bias around the fitted oscillator, band 11 of the first-cut oscillator). The log showed the VBIC model's temperature limit receiving a NaN in the first Newton pass, then failed gmin and source stepping, with the trouble placed at the bias block's diode HBT (xbias.xq1). Two things set it off. With the first FDIV edge at 5 ns, one whole FDIV period, the behavioural divider sat at mid-rail at time zero and held both PFD clock inputs there. With the first edge moved to 6.25 ns the deck converged, but it failed again as soon as the C2 node was given an .ic at the lock voltage, and again with unrelated changes to the pump's steering switches. In every case the same deck converged when the first Newton pass was skipped (`.options noopiter`), so gmin stepping starts from a clean state. The spur bench now places the first FDIV edge at 6.25 ns and runs the deck with noopiter and C2 started at the fitted lock voltage.
