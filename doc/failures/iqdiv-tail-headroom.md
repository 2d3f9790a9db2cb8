# iqdiv did not divide with a tail under the clock switches

The first iqdiv divider stacked a 1.25 mA tail mirrored from IBCML, 6 um clock switches and 6 um input and latch pairs, and a later try cut the tail to 1 mA with a replica bias for the clock gates. In both, the outputs sat at the symmetric operating point with a few millivolts of clock feedthrough and never toggled at tt_1v20_25c. The operating point showed the tail node at 0.15 V, the clock switches at about 0.2 V drain to source and the input pairs at 0.68 V gate to source, so the tail and the switches were both in triode. These devices need about 0.8 V of gate voltage at 80 uA/um (a 1 um by 0.13 um device at 0.3 V drain to source carries 73 uA at 0.8 V), so a tail, a switch and an input pair do not fit under 1.2 V with a useful swing. The tail was removed and the clock switches now act as the tails, mirrored from a diode-connected replica through the rppd that biases their AC-coupled gates. The bench is benches/iqdiv_quadrature.sp.
