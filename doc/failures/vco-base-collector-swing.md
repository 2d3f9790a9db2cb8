# Oscillator base-collector swing over the limit at the top band

The first oscillator coupled each base through 80 fF and set VB 0.107 V below VDD. At typical, band 0 and VTUNE 0.9 V, the base-collector junction reached 0.515 V forward against the 0.4 V limit. The base load turned out to be about 28 fF rather than the 50 fF assumed, so the measured k was 0.74 instead of 0.6. The amplitude also grows towards the top band (0.74 V differential at band 0 against 0.47 V at band 127), because the coil's parallel resistance rises with the square of frequency at a fixed series loss. The coupling capacitor was cut to 45 fF, which measures k = 0.61 and the replica resistor was lengthened so that VB sits 0.17 V below VDD. Band 0 at VTUNE 0.9 V then peaks at 0.381 V at typical. The case is `python3 benches/vco_sweep.py 0:0.9`, which runs benches/vco_tran.sp.
