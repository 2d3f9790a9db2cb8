# Transistor run's start after the pump change

Bench loop's transistor run starts the whole deck in lock, with its first REF edge aimed a few ps early against the settling run's settled error so that the correction's sign shows. With the output-cascode pump and the 20 kohm filter, the clean-clone run of e0e4e2e read a ratio of 31.98913 at ss_1v14_125c (row ratio_corners, 31.99 to 32.01): aimed 6 ps early, the first edge landed 9.5 ps from the deck's own lock point and the loop moved it by 16.73 ps over the ten counted cycles. The deck's lock point had been about 10 ps below the settling run's at every corner, so a 6 ps aim landed a few ps late. It is now 8.8 ps below at tt_1v20_25c and 4.0 ps below at ff_1v26_m40c but 3.6 ps above at ss_1v14_125c: the transistor run's VCP sits about 0.1 V higher than the settling run's (the 5 ps steps lower the tank's frequency), and the new pump's static offset changes by about 22 ps/V there (model.offset_drift_ps, -14.9 ps at 0.35 V against -3.7 ps at 0.85 V).

The aim is now 3 ps early, which puts the start about 6.5 ps from the deck's lock point at ss and within about 6 ps of it at the other corners, while the charge line still shows the correction's sign.
