# Transistor run over its CPU budget

The transistor run of bench loop cost about 50 CPU minutes a corner, with a 14 ns probe before FRC was released and sixteen reference cycles after it, at 26.1 CPU s a simulated ns (tt_1v20_25c, 3 ps steps). A CI machine may have two cores and 120 minutes, and the whole of CI, planted faults included, has to stay within 180 CPU minutes. The run now counts ten cycles from its first reference edge, which comes with the first FDIV edge at about 3.7 ns, so no probe is spent before release. It also steps at 5 ps instead of 3 ps, which takes the Newton iterations of a simulated ns from 1099 to 742 (a 10 ns run of the whole deck at tt_1v20_25c), and the oscillator fit uses the same step so that its lock voltage is the one that the run needs. Bench loop measures its own CPU time from the children's resource usage and prints it as a note. At tt_1v20_25c it took 23.8 CPU minutes in all (fits and refbuf 3.3, settling run 8.6, transistor run 11.8), measured on the shared 8-core machine while other runs were using it.
