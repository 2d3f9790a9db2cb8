# Model against the settling run after the pump's steering and forcing changed

With the present steering, reset and force ladder, bench loop at ss_1v14_125c (``signoff sim``, schematic pfd, cp, lpf, bias and refbuf around the behavioural oscillator fitted there, extracted iqdiv) gives a model error of 22.02% against the 20% of row model_agreement, where the clean-clone run of 50b5d94 gave 13.28%. Its other rows hold: static offset 10.15 ps, phase error 0.416 ps, ratio 31.9948, correction 1, power 10.62 mW.

The settling run now reaches zero error at cycle 15 and overshoots to +38.4 ps, while the model started alike reaches zero only at cycle 24 and does not overshoot. The model takes its pump from the behavioural pulse run of bench loop's block fits, which has four cycles (about -114, -53, +7 and +67 ps) for three fitted values: the up and down currents in pulses as shares of the DC currents, and a comparison charge beside them. The charges of those four cycles hardly change between the designs below, but the fitted values do, so the fit is poorly conditioned.

| Design, run | up and down share, comparison charge | model error |
|---|---|---|
| present steering and reset, earlier force switches and ladder (settling run only, ``python3 -m loop.run_loop --only settling`` with signoff's netlist and this cp) | 0.598, 0.522, -15.76 fC | 17.17% |
| present pump with a 24 um NMOS and 48 um PMOS middle force switch (bench loop) | 0.548, 0.531, -1.57 fC | 22.02% |
| present pump (settling run only, as above) | 0.560, 0.514, -8.26 fC | 23.12% |
| present pump, the model's pulse run widened to eight cycles from -265 ps (model only, not kept) | 0.583, 0.467, -26.4 fC | 19.82% |

With the second row's fit, the model gave 16.52% with both shares raised by 15% and 14.84% with 30%, and 21.65% with C1 raised by the pump's own 0.17 pF on VCP, which the model leaves out (model only, diagnostic). The force switches' kick at release was not the cause: with it removed (third row) the error rose.

Not mended here. The present pump delivers about 5% less in pulses than before (benches/cp_efficiency.sp, since folded into benches/cp_pulse_gain.sp) and the pulse fit reads 8 to 13% less, which also lowers the model's trimmed bandwidth (6.28 to 7.30 MHz at the three corners against 7.27 to 8.14 MHz before, 6.28 MHz at ss). A pulse fit with more cycles on both sides of zero, or a comparison charge measured on its own at zero error, would condition the model's pump; the trim constant K that puts the bandwidth back at 7.6 MHz is 3432 to 3986 by bench model's notes, against 3300.

The eight-cycle pulse run (PULSE_CYCLES 10 and PULSE_START_ERROR -265 ps in model/fit.py) was tried as the model's, because it fixes each of the three fitted values by more than one cycle. With it the settling run of bench loop (``python3 -m loop.run_loop --only settling``) gave 20.75% at ss_1v14_125c with signoff's netlist (extracted iqdiv), and 17.31 and 13.99% at tt_1v20_25c and ff_1v26_m40c with the schematic iqdiv. The clean-clone run of 4291cb5 with that fit gave 21.17, 20.75 and 19.00% at tt, ss and ff, and its lower pulse shares put bench model's trimmed bandwidth at 6.316 / 6.102, 5.962 / 5.850 and 6.564 / 5.956 MHz at tt, ss and ff (200 / 193.75 MHz), below the 6 MHz of row bandwidth. The four-cycle fit is back in model/fit.py. Row model_agreement stays missed and listed in signoff/pending, and the spread of the bandwidth between the two fits is listed there too, as a margin that the pump's delivery in pulses or the trim constant must give.

The model now takes the pump as its measured charge per cycle against the edge error in place of the three fitted values (the note on the pump charge table gives the method and its check against constant-error runs). With it bench loop's settling run and comparison (``signoff sim`` of bench loop with ``python3 -m loop.run_loop --only settling``, schematic pfd, cp, lpf, bias and refbuf around the behavioural oscillator, extracted iqdiv, no transistor run) gave 13.35, 17.71 and 9.10% at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, with static offsets of 7.59, 10.16 and 2.96 ps. The first six cycles of model and run:

| Corner | Model (ps) | Settling run (ps) |
|---|---|---|
| tt_1v20_25c | -189.0 -181.3 -167.0 -148.7 -128.2 -106.9 | -188.7 -179.6 -166.3 -149.4 -128.5 -106.4 |
| ss_1v14_125c | -195.7 -195.9 -189.9 -179.3 -165.6 -150.0 | -193.7 -194.0 -187.2 -178.7 -164.5 -148.8 |
| ff_1v26_m40c | -190.1 -181.7 -166.3 -147.0 -125.9 -104.5 | -189.9 -181.0 -166.3 -147.4 -125.6 -103.4 |

The remaining difference is the model's slower approach to zero error. The settling deck at tt, rerun with VCP and the C2 node saved (schematic iqdiv), shows where it comes from: in the first eight cycles the run's filter takes within 5 fC of the table's charge for each cycle's error, but from there to zero error, with VCP 90 to 150 mV below the 0.6 V at which the replica amplifier's 1 us copy of VCP started, it takes 5 to 10 fC a cycle more negative charge than the table gives. The run therefore reaches zero error and overshoots to +9 ps sooner than the model. The table is measured with VCP near that copy and cannot carry the dependence. A model-only trial that added it, with the slope of charge against VCP taken from the two passes of the swept table and a 1 us copy of VCP in the model, gave 6.8% at tt (on the swept table, not kept).

Bench model with the table (``signoff sim`` at each corner, schematic blocks and the extracted iqdiv) trims to codes 52 and 57 at tt, 53 and 57 at ss and 55 and 58 at ff, and gives 8.045 and 7.789 MHz, 7.478 and 7.349 MHz and 8.385 and 7.630 MHz at 200 and 193.75 MHz, where the four-cycle fit gave 6.88 and 6.65, 6.39 and 6.28 and 7.34 and 6.67 MHz in the clean-clone run of b43d064. Peaking is at most 1.295 dB (ff, 193.75 MHz), jitter at most 0.7353 ps (ss, 200 MHz) and lock time at most 34.225 us (tt, 193.75 MHz). About zero error the table gives 0.641 of the DC current at code 52 at tt, where the fit's shares were 0.603 up and 0.488 down, and the trim constant that gives 7.6 MHz is now 2992 to 3423, where the fit gave 3432 to 3986.
