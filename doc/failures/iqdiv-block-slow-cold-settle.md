# Bench iqdiv out of its row at ss and -40 C after the slow-corner window was shortened

Bench iqdiv (the drawn block alone on a sine source) took its settle time from bench iq. When bench iq's window at ss_1v14_125c moved from 10 ns to 6 ns, the clean-clone run of signoff/iqdiv.toml at 97520ef read 91.84 degrees at ss_1v14_125c and -40 C, outside 88.5 to 91.5, where the same extracted block read 90.39 degrees with the 10 ns window. Bench iqdiv now keeps its own settle times, 10 ns at ss, as before.

Runs of the same bench at ss_1v14_125c with the window opened later (`signoff sim` of signoff/iqdiv.toml with --settle) show that the block does not settle to one figure there: at -40 C it read 90.39, 89.59, 90.52 and 89.49 degrees after 10, 14, 18 and 24 ns, and at 125 C 90.20, 90.17, 89.73 and 90.16. A wobble of about 0.5 degree with a period near 8 ns remains, so each figure at ss depends on where its 1.25 ns window falls. Every figure from 10 ns on is inside the row. Its source (the buffers' self-biased inverters with their 21 kohm feedback, or the clock bias) was not found; it is open, and it would show as low-frequency phase modulation of the outputs at the slow corner.
