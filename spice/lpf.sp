.subckt lpf VCP VTUNE VSS
* zero
xr2 VCP nz VSS rppd w=1u l=69.8u  $ 18 kohm sets the zero and the in-band gain with Icp*Kv, so the trimmed codes sit mid-range
xc2 nz VSS cap_cmim w=51.6u l=51.6u m=6  $ 24 pF puts the zero near a seventh of crossover
* first pole
xc1 VCP VSS cap_cmim w=23.8u l=23.8u  $ 0.85 pF, so a pulse steps VCP about a third less, first pole about 4x crossover
* ripple pole
xr3 VCP VTUNE VSS rppd w=1u l=9.6u  $ 2.5 kohm with C3 puts the second pole about 20x crossover, which returns the phase that the larger C1 takes
xc3 VTUNE VSS cap_cmim w=8.16u l=8.16u  $ 0.1 pF plus the varactor's 0.15 pF load stays below C1
.ends lpf
