# Bank low end at the fast corner inside four steps

The widened bank was first centred with benches/vco_sweep.py, where band 127 at 0.3 V read 6.0893 GHz at ff_1v26_m40c and -40 C, ten steps below 6.15 GHz. The osc bench (`python3 -m osc.bench --corner ff_1v26_m40c --temp -40`), which loads the tank with iqdiv and takes the trapezoidal lag out of its frequencies, read 6.1332 GHz for that bank, a margin of 2.7 steps. On the landed circuit the two benches differ by 41 MHz at that point (6.0545 against 6.0958 GHz), about 7 MHz of it the 0.12% lag of 3 ps steps and the rest the 40 fF a side of vco_tran.sp, which loads the tank more than iqdiv does. The bank was widened to 1.06 times its first unit, so that one step is 6.3 MHz at the low end and 7.8 to 8.1 MHz at the high end, and the fixed capacitor was re-centred on the osc bench's figures. The osc bench now reads at least 8.6 steps below 6.15 GHz at the fast corner and 7.7 steps above 6.45 GHz at ss_1v14_125c and 125 C.
