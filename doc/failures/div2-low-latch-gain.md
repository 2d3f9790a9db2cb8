# div2 did not divide with low latch gain

The first div2 used 6 um input pairs, 4 um latch pairs and 1 kohm loads on a 0.37 mA tail per latch. Driven with 0.4 V per side at 3.2 GHz, its outputs only carried about 10 mV of clock feedthrough and never toggled. A DC sweep of one latch in track mode showed a small-signal gain of 1.46, because the input devices ran at about 30 uA/um with gm/Id near 8, and the cross-coupled pair had a loop gain close to 1 while holding. The input pair was widened to 10 um, the latch pair to 8 um, the loads raised to 1.1 kohm and the tail to 0.42 mA, which gives a track gain of 2.0 and a full 0.38 V swing per side. The bench benches/div2_divide.sp shows the fix as a 1.6 GHz output.
