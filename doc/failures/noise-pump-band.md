# Pump noise read above its band

The first estimate took the pump's noise with both currents on at 100 MHz, 1.6e-22 A^2/Hz, and weighted it by the overlap duty alone. The same .noise run (tt_1v20_25c, code 32, VCP 0.6077 V, band 49 of the first oscillator) gives 2.4e-21 A^2/Hz below 300 kHz and 7e-21 A^2/Hz near 3 MHz, from the reference amplifier and the replica devices, whose noise is filtered only above a few MHz. That noise is slow against the reference, so the gating passes it with the square of the duty, while noise faster than the reference passes with the duty. The pump's noise is now split at its level at 1 GHz, the fast part weighted by the duty and the rest by its square, and the pump's share of the jitter at the 3.2 GHz output rose from 209 fs to 347 fs, the total from 0.253 to 0.379 ps.
