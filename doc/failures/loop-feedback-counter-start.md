# Transistor run at the slow corner started a count apart in its two passes

In the clean-clone run of 9344b12, bench loop's transistor run at ss_1v14_125c gave a ratio of 31.64119 against 31.99 to 32.01. The first FDIV edge of the second pass came 1.23 ns, one period of the 800 MHz clock, before the reference edge that the first pass had placed for it, so the run started 1246 ps from lock and slewed for all ten cycles. The run reaches its first FDIV edge twice: a first pass finds the edge and the filter's kick, and a second pass starts again from the operating point with the filter corrected by a few millivolts and the reference placed from the first pass. div4's Johnson counter has no reset in the deck, so its state at the operating point follows the solver's path. The edges show that the first pass began at state 11 (FDIV falling at the first 800 MHz edge and rising at the third), and the second, whose filter start differed by 2 mV, began at state 01 and rose at the second edge. The same deck had passed at 09d9f72 (31.9948), and a pump change that moved the operating point by less than 5 uV (the vbp hold of doc/failures/crossing-cp-ss_1v14_m40c.md) was enough to tip it.

Both latches of each div4 flop now start from an .ic at state 11 in both passes, as the pfd flops already did, so the two passes begin their count alike.
