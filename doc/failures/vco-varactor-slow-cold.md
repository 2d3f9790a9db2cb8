# Varactor slices short of the top of VTUNE at slow and cold

The first staggered varactor had four 5 um slices whose gates sat one replica threshold above taps of a 120 kohm ladder, each replica pulled up by 100 kohm, and the top slice's gate at VDD. At band 49, `python3 benches/vco_sweep.py` over 0.3, 0.45, 0.6, 0.75 and 0.9 V gave segment gains of 113, 230, 283 and 196 MHz/V at tt_1v20_25c (2.51 from largest to smallest), 163, 306, 276 and 71 at ss_1v14_125c and -40 C (4.32) and 86, 191, 282 and 247 at ff_1v26_m40c (3.29). The replica currents, 1 to 3.5 uA each against 10 uA down the ladder, lifted the taps by 0.13 to 0.16 V. A slice steps where VTUNE lies about one threshold below its gate, and no gate can rise above VDD, so at 1.14 V and -40 C nothing steps above about 0.7 V and only the tank swing on the top slice's gate reaches 0.75 to 0.9 V. The ladder is now 50 kohm with 1.2 uA PMOS-fed replicas, and the top slice is the largest, with its gate from a replica at 0.71 VDD that runs into VDD at slow and cold. A 9 um top slice still read 2.53 at band 33 (6.2 GHz) at ss and -40 C in the osc bench, because the iqdiv load leaves less swing than the 40 fF of benches/vco_tran.sp. A 10.5 um top slice with 146 fF of coupling, slices of 4.5, 4.5 and 1 um below it and an IBVCO of half constant-gm read 2.16 at the 6.2 GHz band there and at most 1.30 over the segments that the lock voltage reaches after drift, at every corner and temperature. Over the two middle segments the gain is 240 to 280 MHz/V at ss and -40 C and 160 to 200 MHz/V at ff.
