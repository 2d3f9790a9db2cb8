# div2 ran free below 0.4 V of input swing

With 10 um input pairs, 8 um latch pairs, 1.1 kohm loads and 0.42 mA tails, div2 divided a 3.2 GHz input only from 0.4 V peak-to-peak per side up. At 0.2 V and below its outputs ran at 2.5 to 4.2 GHz, set by the divider's own loop and not by the clock, so the nominal iqdiv swing had no margin. The cause was a free-running rate far above the 1.6 GHz output and a latch pair too weak against the input pair. The latch pair was widened to 14 um and the input pair reduced to 6 um, and the tails were lowered to 0.3 mA with 1.5 kohm loads, which keeps the swing and brings the free-running rate down to about 1.8 GHz. The divider now divides from 0.06 V to 0.8 V per side at typical, as benches/div2_sensitivity.sp shows.
