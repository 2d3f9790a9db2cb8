.subckt lpf VCP VTUNE VSS
* zero
xr2 VCP nz VSS rppd w=1u l=58.2u  $ 15 kohm sets the zero and the in-band gain with Icp*Kv
xc2 nz VSS cap_cmim w=51.6u l=51.6u m=4  $ 16 pF puts the zero near a sixth of crossover
* first pole
xc1 VCP VSS cap_cmim w=20u l=20u  $ 0.6 pF, first pole about 5x crossover with C3 in parallel
* ripple pole
xr3 VCP VTUNE VSS rppd w=1u l=19.2u  $ 5 kohm with C3 puts the second pole about 10x crossover
xc3 VTUNE VSS cap_cmim w=8.16u l=8.16u  $ 0.1 pF plus the varactor's 0.15 pF load stays below C1
.ends lpf
