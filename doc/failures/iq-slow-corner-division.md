# Extracted iqdiv on the oscillator does not divide reliably at ss_1v14_125c

Bench iq at ss_1v14_125c with 30 mismatch samples (`signoff sim -j 4 build/cfg/iq_dev.toml iq`, extracted iqdiv of 00:02, band 2 at 0.5354 V, window 10 to 11.25 ns) gave no figure for 14 samples, whose outputs still skipped or stretched cycles (307 to 333 ps against 314 ps), and figures far outside both rows for the other 16 (spacing 43 to 152 degrees, duty 26.7 to 72.2%). Without mismatch the same deck run to 15 ns divides cleanly only from about 6 ns and settles near 88.3 degrees and 50.6% by 10 ns. The I latch swings only about 0.11 V differential peak there (0.32 V on the schematic with a sine source), so the latches regenerate slowly and mismatch of a few mV decides how the four outputs line up. The bench waits 10 ns at this corner for that reason. The fix belongs to the divider and its drawn wiring (more swing at ss and 125 C) and is open.

Fix: the clock replica xnreplica is drawn at 0.92 um in place of 1.2 um, so the clock switches rest at 0.54 mA rather than 0.42 mA (the 65 uA replica current of the attempts in iqdiv-mismatch-spacing-attempts.md, reached by a narrower replica so that the drawn PMOS mirror stays as it is). The same 30 samples at ss_1v14_125c with a 6 ns settle then gave a figure for 29 (sample 25 still skips a cycle, at 6 and at 10 ns), with spacing 71.3 to 115.7 degrees and duty 37.1 to 56.3%. Division at ss now holds, but the rows are still missed there, by the buffers' mismatch at the slow corner.
