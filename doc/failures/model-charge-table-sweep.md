# Pump charge table from a sweep up and back down

The loop model takes the pump as its charge per reference cycle against the edge error, measured into the real filter with the transistor refbuf, pfd, pump and bias. The first table came from one transient in which the FDIV edge stepped from -300 to +300 ps of edge error and back down (17 errors, 25 ps steps within +/-100 ps and 50 ps beyond, 36 cycles), and each error's charge was the mean of its two readings. The mean was meant to cancel the late charge that each cycle takes from its neighbour, which has a smaller error on the way up and a larger one on the way down. At tt_1v20_25c, code 52 and the behavioural FDIV of bench loop, the two readings of one error lay up to 28.7 fC apart, and their mean missed separate runs at constant error (seven cycles each, the mean of the last three, every 25 ps) by up to 9.2 fC. About zero error the sweep gave 256 uA against 411 uA from the constant-error runs, with 542 uA DC. The same sweep at 25 ps steps throughout did no better (40.5 fC apart, 10.4 fC from the constant-error runs, 266 uA).

The readings differ because the pump's charge per cycle depends on where VCP sits against the replica amplifier's 1 us copy of it, and a sweep carries VCP far from that copy. At zero error VCP started the cycle at 0.50 V on the way up and at 0.66 V on the way down, with the copy near the 0.6 V at which the run started, and the charge was -10.0 and +9.3 fC. The mean of two readings taken 100 mV below and 60 mV above the copy is not the reading at the copy, since the dependence is not linear and changes sign past +100 ps. A run at constant error leaves VCP within a few tens of mV of the copy, as the settling loop does near lock. With the swept table the model differed from bench loop's settling run by 23.5% at tt_1v20_25c (24.5% with the 25 ps sweep) and 21.3% at ff_1v26_m40c (``python3 -m loop.run_loop``'s settling deck with the schematic iqdiv, model only), against 9.7% at tt with a table made of the constant-error runs.

The table now comes from two runs that each start at the operating point, where VCP and its copy start together, and grow the error outward from zero, one to -300 ps and one to +300 ps, 25 ps a cycle within +/-100 ps and 100 ps beyond. Every cycle then follows cycles of nearby error, whose late charge is close to its own, and the filter takes charge of one sign only, as in a run at constant error. ``python3 -m model.charge --corner tt_1v20_25c --code 52 --behavioural`` compares the two runs with the same runs at 25 ps steps throughout and with constant-error runs every 25 ps (schematic blocks, charges in fC):

| Edge error (ps) | Constant error | Outward, 25 ps steps | Outward, as the model takes them |
|---|---|---|---|
| -299.2 | -84.69 | -87.29 | -88.78 |
| -199.2 | -63.85 | -64.88 | -65.50 |
| -99.6 | -37.12 | -35.41 | -35.46 |
| -48.7 | -19.91 | -16.93 | -16.93 |
| 1.6 | -1.48 | -0.68 | -0.68 |
| 50.8 | 18.25 | 17.56 | 17.56 |
| 100.8 | 32.72 | 32.05 | 32.06 |
| 200.8 | 50.67 | 55.47 | 61.28 |
| 300.8 | 65.15 | 72.84 | 82.84 |

Within +/-100 ps both forms lie within 3.0 fC of the constant-error runs, and about zero error they give 361 uA against 400 uA. Beyond +100 ps the 100 ps steps read up to 17.7 fC high where 25 ps steps read 7.7 fC high (50 ps steps, run once the same way, 10.8 fC), because the filter has taken less charge by the time the error gets there and VCP has more headroom. The model's figures do not move with the step: the settling comparison at tt gave 13.5% with 100 ps steps and 13.6% with 50 ps steps beyond +/-100 ps (settling deck with the schematic iqdiv, model only), the slope about zero error is the same, and the lock runs of the logic around the tt parameter set gave 32.832 and 33.895 us at 200 and 193.75 MHz with each of the three tables (RTL and model). The 100 ps steps are kept for their cost. The two runs took 69.5 CPU s of ngspice in that comparison, 125.7 s at 25 ps steps, 91 s at 50 ps, against 29.4 s for the six-cycle pulse run that the table replaces (all on a loaded machine, where the pulse run took 13.3 s when quiet), and the constant-error runs 721 s.

The model delivers each comparison's charge along the table while UP or DN is on alone, and the rest, which holds the charge at zero error, when the reset ends. Delivering all of it when the reset ends changed the tt comparison only from 23.5 to 23.1% (swept table, model only), but a pulse that lasts nanoseconds in acquisition, or an UP that no FDIV edge resets, must move VCP while it lasts and stop at the rail, so the charge follows the pulse.
