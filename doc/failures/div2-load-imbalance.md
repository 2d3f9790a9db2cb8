# div2 output offset from an unequal slave load

The slave latch load xrs_p was drawn 25 ohm above xrs_n (5.7 um against 5.6 um) so that a noiseless transient would leave the balanced operating point without help. It left a differential offset of -4.1 mV at the output and a differential duty cycle of 49.77% at tt_1v20_25c (-4.2 mV and 49.75% at ss_1v14_125c, -3.9 mV and 49.78% at ff_1v26_m40c), from benches/div2_divide.sp, schematic. Both loads are now 5.6 um, and the benches and loop decks start the outputs from an .ic instead. The same bench now gives an offset within 0.3 mV and a duty cycle of 50.01%, 50.03% and 50.01% at the three corners, at an unchanged 1.6 GHz output.
