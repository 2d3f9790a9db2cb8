# Spur bench unsettled at the slow corner after the bands moved

Once the extracted iqdiv moved the slow corner's preset band from 4 to 2, bench spur at ss_1v14_125c stopped with the edge error moving 5.26 ps across its window (bound 3 ps), so it gave no spur figure. Two causes added up. Its oscillator points were read at 2.5 ns, while the tank with the drawn divider is still settling there, and the bracketing points sat at VDD/2 plus or minus 40 mV, which at band 2 only just held the 6.4 GHz voltage (0.5333 V against 0.530 V). More important, the pump holds VCP at VDD/2 until release, 40 mV above the lock voltage of band 2 against 16 mV at band 4, and the slow ring that this starts through the filter zero (period near 130 ns) still moved the edge error 5.9 ps across the window at 90 ns with 8 ns points. The points are now read at 8 ns and bracket the preset's own 6.4 GHz voltage, and the window starts 160 ns after release, near the ring's crest. The clean run now moves 1.32 ps across the window and gives -50.34 dBc, and the planted C1 fault moves 0.41 ps and gives -38.29 dBc (bench spur at ss_1v14_125c, both through signoff sim).
