# Model oscillator curve read before the varactor gates settled

The model's fit measured the frequency curve of the searched band in one transient, stepping VTUNE through five values and reading each 1.5 ns after its step. The fitted gain came out about 25% below that of bench loop's oscillator fit at the same corner (band 42 at tt_1v20_25c: 48 MHz against 65 MHz over 0.45 to 0.75 V), so the trim rule on the model gave pump codes near 63 and a trim constant of 2900 would have run out of codes. A step from 0.45 to 0.6 V at band 41 (tt_1v20_25c, schematic, 46 ns) showed the cause: after a VTUNE step the varactor slices' gates follow the channel through their 20 kohm resistors and the weakly inverted gate replicas, and the tank still moves by 20% of the step after 1.5 ns and by 9% after 10 ns, while a run started from its own operating point at 0.6 V is within 0.6 MHz of its final frequency after 8 ns. Each curve point of the fit now runs alone from its own operating point for 8 ns (model/fit.py, POINT_HOLD), as the drift points do, and the trim constant was set again from the refitted model (K = 3300). Later the hold was cut to 6 ns, where the 33 points of the three corners read within 0.42 MHz of their 8 ns values, under a fifth of the tank fit's own error (model/fit.py, POINT_HOLD).
