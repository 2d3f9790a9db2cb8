# Charge pump net charge moves with VCP at the range ends

With the real pfd and VCP held, the net charge per cycle at zero phase offset was +0.9 fC at 0.6 V but +13.3 fC at 0.3 V and -8.8 fC at 0.9 V at tt_1v20_25c, so the predicted static offset ran from -37.6 ps to +31.0 ps across the tuning range (+65.1 ps at 0.9 V at ss_1v14_125c, -56.8 ps at 0.3 V at ff_1v26_m40c), and the charge slope for small offsets fell to 284 uA at 0.9 V against a 410 uA DC current (benches/cp_charge.sp at the three corners, schematic). The DC match at VDD/2 stays within 0.66% at every corner and code, so the fault is dynamic. The dummy buffer holds the dummy node 10.9 mV above VCP at 0.3 V and 16.5 mV below it at 0.9 V with no pump current at all (a DC sweep of the pump at code 0, tt), because each of its two complementary halves has a systematic offset of its own and the weight moves from one half to the other across the range. At the range ends one steering pair is in triode, so upnode or dnnode follows the drain it is steered to, and every switching event moves about 0.8 pF of DAC and switch capacitance by the dummy's offset, which is taken from VCP once a cycle. A diagnostic copy of the pump with the dummy held at VCP by an ideal source, run through the same bench at tt, gave zero crossings of -8.4, -3.0 and +0.4 ps at 0.3, 0.6 and 0.9 V and a charge slope within 5% of the DC current. Wider mirror loads in the buffer halved its offset at the range ends but raised it to -9.5 mV at 0.7 V, and longer channels helped little. The off-side steering devices also load the dummy with the DAC's output conductance, which left the old buffer a loop gain of 13 dB at most at code 39, and below 0 dB at 0.9 V at ss_1v14_125c (an AC run with the loop broken at its feedback gates, diagnostic only). The buffer is now a folded stage with complementary pairs and one cascoded mirror, followed by a common-source stage with Miller compensation, and it holds the dummy within 0.26 mV of VCP from 0.3 to 0.9 V at every corner and code from 0 to 63 (benches/cp_dummy.sp). With the dummy capacitor raised to 8 pF and the replica amplifier rebuilt the same way, the zero crossings are -5.6, -3.7 and -3.2 ps at tt, -9.4, -7.0 and -10.7 ps at ss and -4.8, -3.0 and -2.3 ps at ff for VCP 0.3, 0.6 and 0.9 V (benches/cp_charge.sp, schematic).
