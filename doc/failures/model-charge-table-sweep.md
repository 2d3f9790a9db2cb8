# Pump charge table from a sweep up and back down

The first charge table of the loop model came from one transient in which the FDIV edge stepped from -300 to +300 ps of edge error and back down (17 errors, 25 ps steps within +/-100 ps and 50 ps beyond, 36 cycles), and each error's charge was the mean of its two readings. The mean was meant to cancel the late charge that each cycle takes from its neighbour, which has a smaller error on the way up and a larger one on the way down. At tt_1v20_25c, code 52 and the behavioural FDIV of bench loop (schematic refbuf, pfd, cp, lpf and bias, ``python3 -m model.charge`` in its first form), the two readings of one error lay up to 28.7 fC apart, and their mean missed separate runs at constant error (seven cycles each, the mean of the last three, every 25 ps) by up to 9.2 fC. About zero error the sweep gave 256 uA against 411 uA from the constant-error runs, with 542 uA DC. The same sweep at 25 ps steps throughout did no better (40.5 fC apart, 10.4 fC from the constant-error runs, 266 uA).

The readings differ because the pump's charge per cycle depends on where VCP sits against the replica amplifier's 1 us copy of it, and a sweep carries VCP far from that copy. At zero error VCP started the cycle at 0.50 V on the way up and at 0.66 V on the way down, with the copy near the 0.6 V at which the run started, and the charge was -10.0 and +9.3 fC. The mean of two readings taken 100 mV below and 60 mV above the copy is not the reading at the copy, since the dependence is not linear and changes sign past +100 ps. A run at constant error leaves VCP within a few tens of mV of the copy, as the settling loop does near lock.

With the swept table the model differed from bench loop's settling run by 23.5% at tt_1v20_25c (24.5% with the 25 ps sweep) and 21.3% at ff_1v26_m40c (``python3 -m loop.run_loop``'s settling deck with the schematic iqdiv, model only), against 9.7% at tt with a table made of the constant-error runs. The table now comes from two runs that each start at the operating point, where VCP and its copy start together, and grow the error outward from zero (0, -25 ... -300 ps and 0, +25 ... +300 ps), so that every cycle follows cycles of nearby error and the filter takes charge of one sign only. At tt they gave 13.6% with 25 ps steps throughout and 13.5% with the table's 100 ps steps beyond +/-100 ps. The sweep took 136 CPU s of ngspice and the two runs 57 s, on a loaded machine where the six-cycle pulse run that the table replaces took 30 s.
