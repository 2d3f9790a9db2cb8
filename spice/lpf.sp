.subckt lpf VCP VTUNE VSS
* zero
xr2 VCP nz VSS rppd w=1u l=77.6u  $ 20 kohm sets the zero and the in-band gain with Icp*Kv, so the trimmed codes sit mid-range
xc2 nz VSS cap_cmim w=51.6u l=51.6u m=6  $ 24 pF puts the zero near an eighth of crossover
* first pole
xc1 VCP VSS cap_cmim w=22.6u l=22.6u  $ 0.77 pF, first pole near 10 MHz, about twice crossover; larger costs peaking, smaller costs pulse gain
* ripple pole
xr3 VCP VTUNE VSS rppd w=1u l=9.6u  $ 2.5 kohm with C3 puts the second pole about 20x crossover, for phase beside the close first pole
xc3 VTUNE VSS cap_cmim w=8.16u l=8.16u  $ 0.1 pF plus the varactor's 0.15 pF load stays below C1
.ends lpf
