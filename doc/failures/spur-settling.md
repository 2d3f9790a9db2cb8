# Spur bench window taken before the loop settled

The spur bench took its six-cycle window after a fixed 50 ns and printed a figure without checking that the loop had settled. With the first planted spur fault, the up steering switch drawn 320 um wide, the bench printed -36.18 dBc at ss_1v14_125c, but in that run the edge error grew by about 40 ps a cycle across the window and VTUNE's cycle mean moved by tens of mV, so the figure was not a spur in lock. A 200 ns run of the same fault at band 4 (schematic, build/spur/probe_fault) showed the cause: the fault moves the lock point to an edge error near 700 ps, and from the bench's start at zero error the loop rings through the slow mode of the filter zero (R2 C2, 240 ns) and is still moving 34 ps across the last window. The clean loop rings through the same mode at a small amplitude, with the edge error moving 2.2 ps across the window at 50 ns and 0.5 ps at 90 ns (build/spur/probe_clean). The bench now checks the window before it prints a figure. The edge error must move at most 3 ps and VTUNE's mean over each reference cycle at most 3 mV across the window, otherwise the bench stops with an error and no figure. The settle time was raised from 50 ns to 90 ns to keep the clean run well inside both bounds.
