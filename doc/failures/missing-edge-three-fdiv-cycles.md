# Missing reference edge read as an LCLK period of three FDIVL cycles

The first attempt at catching one missing reference edge in the verifying count and the gain counts marked a window broken whenever the FDIVL-domain gap detector saw three FDIVL falling edges between two toggles of its LCLK flip-flop, one fewer than the gap threshold. In the logic bench (case lock_tt_1v20_25c at both bins, RTL around the loop model) neither bin locked: the count at 5VDD/8 was repeated without end and the sequencer never left it, 87 detector reports in that state in one run.

The cause is the detector's resolution. It counts whole FDIVL cycles, and one missing edge adds exactly one. With VTUNE forced at 5VDD/8 the oscillator runs about 0.67% above 32 times the reference (6185 counts against 6144 in 768 cycles at tt), so FDIVL gains one cycle on LCLK every 75 LCLK periods or so, and each of those periods also holds three FDIVL edges. Over a 768-cycle window that is about ten periods of three cycles with no reference edge missing. The two cannot be told apart at one-cycle resolution, because the missing edge and the frequency offset add the same count to the window.

The fix uses the counts themselves. The verifying and gain counts are taken in two halves of equal length, at a forced VTUNE, so their counts agree within one (each is rounded by the phase of the 800 MHz output at the gate). A missing edge lengthens one half by a reference period, four counts, and that half is left out: a half completes the count when it lies within two counts of either of the two halves before it. The gap detector and the watchdog still mark windows broken as before.
