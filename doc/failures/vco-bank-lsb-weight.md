# Capacitor bank low bits short of their binary weight

The first bank built bit i from 2^i unit capacitors of 3.7 fF with switches scaled the same way. At typical and VTUNE 0.6 V the on-to-off change per unit was 1.57 fF for bit 0 and 2.08 fF for bit 1 against 3.30 fF for bit 6, so the LSB step was less than half of the average. Each switched node carries about 5 fF of the 50 kohm rppd's own capacitance to substrate, which does not scale with the bit and is larger than the LSB switch's off capacitance. The unit array also hid 16 fF of cap_cmim edge capacitance in bit 6 (40 aF/um of perimeter). Each bit's capacitor is now sized on its own for 2^i times 3.1 fF of change against that node capacitance. The per-unit change is then 3.09 to 3.30 fF over all seven bits. The case is `python3 benches/vco_sweep.py 0:0.6 1:0.6 2:0.6 4:0.6 8:0.6 16:0.6 32:0.6 64:0.6`.
