# Verifying count alone too late for a bin change early in the search

With a verifying count after the search as the only check, a change of reference from 200 to 193.75 MHz late in the MSB window relocked 47.17 us after the change, and one in the middle of the fourth window 43.55 us after it (logic bench cases bin_change_search_msb and bin_change_search_middle, RTL around the loop model at tt_1v20_25c, run on a copy with the search counts' limits made too wide to act). The MSB count still cleared the bit, which is wrong for 193.75 MHz, and the search ran its six remaining windows to band 63 before the verifying count missed. A second search, the verifying count, the gain counts and the trim then take about 33 us by themselves.

Each search count is now held to the distance that the remaining steps can still cover, 2^b band steps of at most W/80 counts plus 2 counts with bit b under test, and a count beyond it is a miss that starts the search again at once. The limit is left out towards an end of the bank while the search has only cleared or only kept bits, so a reference outside the bank still ends at band 0 or 127. The same two cases then relocked in 37.68 and 34.38 us, the MSB case's miss coming three windows after the change. Over references from 150 to 250 MHz in the parameter sets of tests/cases, a correct search keeps at least 1.2 counts inside every limit (a sweep of the search rule against the sets' band frequencies, not a simulation).
