# Extracted iqdiv on the oscillator does not divide reliably at ss_1v14_125c

Bench iq at ss_1v14_125c with 30 mismatch samples (`signoff sim -j 4 build/cfg/iq_dev.toml iq`, extracted iqdiv of 00:02, band 2 at 0.5354 V, window 10 to 11.25 ns) gave no figure for 14 samples, whose outputs still skipped or stretched cycles (307 to 333 ps against 314 ps), and figures far outside both rows for the other 16 (spacing 43 to 152 degrees, duty 26.7 to 72.2%). Without mismatch the same deck run to 15 ns divides cleanly only from about 6 ns and settles near 88.3 degrees and 50.6% by 10 ns. The I latch swings only about 0.11 V differential peak there (0.32 V on the schematic with a sine source), so the latches regenerate slowly and mismatch of a few mV decides how the four outputs line up. The bench waits 10 ns at this corner for that reason. The fix belongs to the divider and its drawn wiring (more swing at ss and 125 C) and is open.
