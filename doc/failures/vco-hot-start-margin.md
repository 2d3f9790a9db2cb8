# Oscillator start-up margin at the slow hot corner

With k near 0.48 (30 fF coupling capacitors) the oscillator met its figures at typical but barely started at ss_1v14_125c. At band 127 and VTUNE 0.3 V the differential amplitude grew from 5 mV to only 30 mV in 20 ns, so the small-signal loop gain was close to 1. The tail current falls to about 2.1 mA there with the bench's fixed 100 uA reference, the thermal voltage is higher, and the bank switches and the coil lose more at 5.6 GHz. Raising k to about 0.6 (45 fF) restored start-up, and the same case settles at 0.25 V differential. The amplitude at that corner stays low (0.36 V at band 64), so the margin there is still small. The case is `python3 benches/vco_sweep.py --corner ss_1v14_125c --tstop 20n 127:0.3`.
