# Planted spur fault no longer caught after the pump change

With the steering latches, the two-stage PFD reset and the force ladder in spice/cp.sp and spice/pfd.sp, bench spur reads -71.72 dBc at ss_1v14_125c (clean-clone run of b43d064), against -50.34 dBc before. The planted fault tests/faults/spur_c1_to_vtune.patch, C1's lower plate drawn on VTUNE, now gives -60.42 dBc, so row ref_spur (at most -40 dBc) passes with it and the fault check of that run failed: "no item of spec:ref_spur went from pass to fail". The pump's up and down currents now match in pulses, so the charge per cycle is small in every part of the cycle and the filter has little ripple to pass, whatever the filter's slip.

Thirteen other single slips were run on patched copies at ss_1v14_125c (``signoff sim`` of bench spur, schematic, settling time 260 ns):

| Slip | Spur |
|---|---|
| C1 drawn 2 um by 2 um in place of 20 um by 20 um | -62.52 dBc |
| R3 drawn 1.92 um long in place of 19.2 um | -66.70 dBc |
| middle force NMOS gate on forcemidb (on in lock, about 2 uA of leakage) | -65.85 dBc |
| middle force NMOS gate on the up switch's gate net gupon | -53.86 dBc |
| 3/8 force NMOS gate on gupon | -59.55 dBc |
| down DAC bit 4 switch gate on ICP3 (down current 30% low at code 53) | -52.87 dBc |
| down DAC bit 5 switch gate on ICP3 (60% low) | no figure, the loop did not settle in the window |
| PFD up pass gate at l = 1.3 um | no figure, VTUNE's cycle mean moved 3.16 mV against 3.0 |
| PFD up pass gate at l = 0.5 um | -61.09 dBc |
| pump down set gates at l = 0.5 um | -75.40 dBc |
| dummy buffer's NMOS reference input on VSS in place of VCP | no figure, VTUNE's cycle mean moved 5.09 mV against 3.0 |
| dummy buffer's PMOS reference input on VDD in place of VCP | -66.81 dBc |
| dummy capacitor drawn 7.3 um square in place of 73 um | -74.12 dBc |

None reaches -40 dBc while the loop still settles in the bench's window. The fault stays in signoff/topquadclock.toml as it is, and CI fails on it until a slip that row ref_spur catches is found. The design is not changed for it.
