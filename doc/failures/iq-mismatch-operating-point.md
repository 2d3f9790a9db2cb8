# Bench iq lost mismatch samples at the operating point

The first 30-sample run of bench iq at tt_1v20_25c (`signoff sim build/cfg/iq_dev.toml iq --corner tt_1v20_25c`, extracted iqdiv) gave no figure for 7 samples. Six stopped with "Timestep too small; initial timepoint" on the bias block's HBT after gmin and source stepping had failed, and one spent 28 CPU minutes in ngspice's transient operating point (10 us of 100 ns steps by default) before it was stopped. The same deck without mismatch converges through gmin stepping, so the mismatch draws of some seeds leave the operating point search without a path. The bench now first solves the deck without mismatch, passes those node voltages to the mismatch run as .nodeset with plain newton iterations, gives every node a 10 Gohm path to ground (rshunt) and holds the transient operating point to 2 ns of 10 ps steps. Short runs of the seven failed decks then all start (samples 4, 6 and 21 needed the nodeset and rshunt, sample 7 the bounded transient operating point), and the 90 samples of the final run all reached the transient.
