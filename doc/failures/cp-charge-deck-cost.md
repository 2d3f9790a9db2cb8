# Pump charge bench too slow to finish

benches/cp_charge.sp ran nine transients of 37 ns at a 5 ps maximum step and measured five cycles of each. One of them took 7576 time points and 50 CPU s at tt_1v20_25c, 85% of it in device evaluation, so the deck needed about 7.5 CPU minutes and did not finish within 10 minutes on a loaded machine. The charge per cycle is settled by the second cycle after the first reference edge (0.933 fC against 0.872 fC in the sixth at 0.6 V and zero offset), while a coarser step does not serve (a 10 ps maximum step moved the result by 0.06 fC and a 20 ps step by 0.57 fC). Each transient now stops at 11.5 ns and measures the second cycle, at 20 CPU s a run, and the deck covers offsets of -155, -20, 0, +20 and +155 ps at 0.3, 0.6 and 0.9 V in 302 to 353 CPU s a corner.
