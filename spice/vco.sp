.subckt vco TP TN VTUNE BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 EN IBVCO VDD VSS
* cross-coupled pair
xq1 TP b1 e VSS npn13G2 Nx=6  $ low density, vbe about 0.9 V at the zero crossing at ss and -40 C
xq2 TN b2 e VSS npn13G2 Nx=6  $ low density, vbe about 0.9 V at the zero crossing at ss and -40 C
xcc1 TN b1 cap_cmim w=5.95u l=5.95u  $ 54 fF, k near 0.6 against the Nx 6 base
xcc2 TP b2 cap_cmim w=5.95u l=5.95u  $ 54 fF, k near 0.6 against the Nx 6 base
xrb1 vb b1 VSS rppd w=0.5u l=7.6u  $ 4 kohm, over ten times the base reactance, small base-current drop
xrb2 vb b2 VSS rppd w=0.5u l=7.6u  $ 4 kohm, over ten times the base reactance, small base-current drop

* tail
xtail e gate VSS VSS sg13_lv_nmos w=300u l=0.5u ng=30 as=60p ad=57p ps=332u pd=311.4u  $ 75x the 4u bias diode, low density saturates near 0.13 V

* base bias replica
xmref nref gate VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ copy of the bias diode, 25 uA
xpref nref nref VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ wide, little headroom lost
xpsrc vb nref VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ matches xpref
xqreplica vb vb er1 VSS npn13G2 Nx=1  $ half-circuit diode at 25 uA
xrh er1 er2 VSS rppd w=1u l=38u  $ 10 kohm, lifts vb by the vbe gap to the pair plus tail margin
xtreplica er2 gate VSS VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ twice its share, so it sits in triode at 25 uA
xcvb vb VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF holds vb against base current ripple

* enable
xinven enb EN VDD VSS sg13g2_inv_1
xpass IBVCO EN gate VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ passes a dc gate voltage only
xoff gate enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pulls the tail gate down when disabled
xcgate gate VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF shorts the tail gate at 2f0

* fixed tank capacitance
xcfixed TP TN cap_cmim w=17.99u l=17.99u  $ 0.49 pF differential centres the bank on 6.3 GHz

* varactor slices, one pair each
xvarp0 VTUNE gp0 VTUNE VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 rfmode=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ lowest slice, steps near 0.35 V
xvarn0 VTUNE gn0 VTUNE VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 rfmode=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ lowest slice, steps near 0.35 V
xcvp0 TP gp0 cap_cmim w=6u l=6u  $ 55 fF, 1.75 times the slice
xcvn0 TN gn0 cap_cmim w=6u l=6u  $ 55 fF, 1.75 times the slice
xrgp0 vg0 gp0 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xrgn0 vg0 gn0 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xvarp1 VTUNE gp1 VTUNE VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 rfmode=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ steps near 0.5 V
xvarn1 VTUNE gn1 VTUNE VSS sg13_lv_nmos w=4.5u l=0.5u ng=2 rfmode=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ steps near 0.5 V
xcvp1 TP gp1 cap_cmim w=6u l=6u  $ 55 fF, 1.75 times the slice
xcvn1 TN gn1 cap_cmim w=6u l=6u  $ 55 fF, 1.75 times the slice
xrgp1 vg1 gp1 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xrgn1 vg1 gn1 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xvarp2 VTUNE gp2 VTUNE VSS sg13_lv_nmos w=1u l=0.5u ng=2 rfmode=1 as=0.34p ad=0.19p ps=3.36u pd=1.76u  $ small, the top slice also covers 0.65 V at slow and cold
xvarn2 VTUNE gn2 VTUNE VSS sg13_lv_nmos w=1u l=0.5u ng=2 rfmode=1 as=0.34p ad=0.19p ps=3.36u pd=1.76u  $ small, the top slice also covers 0.65 V at slow and cold
xcvp2 TP gp2 cap_cmim w=2.9u l=2.9u  $ 13 fF, twice the slice
xcvn2 TN gn2 cap_cmim w=2.9u l=2.9u  $ 13 fF, twice the slice
xrgp2 vg2 gp2 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xrgn2 vg2 gn2 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xvarp3 VTUNE gp3 VTUNE VSS sg13_lv_nmos w=10.5u l=0.5u ng=2 rfmode=1 as=3.57p ad=1.995p ps=22.36u pd=11.26u  $ largest, its gate runs into VDD at slow and cold and it alone serves 0.75 to 0.9 V there
xvarn3 VTUNE gn3 VTUNE VSS sg13_lv_nmos w=10.5u l=0.5u ng=2 rfmode=1 as=3.57p ad=1.995p ps=22.36u pd=11.26u  $ largest, its gate runs into VDD at slow and cold and it alone serves 0.75 to 0.9 V there
xcvp3 TP gp3 cap_cmim w=9.8u l=9.8u  $ 146 fF, twice the slice for a wide gate swing
xcvn3 TN gn3 cap_cmim w=9.8u l=9.8u  $ 146 fF, twice the slice for a wide gate swing
xrgp3 vg3 gp3 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xrgn3 vg3 gn3 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance

* slice gate bias
* each gate sits one replica threshold above its ladder tap, so a slice steps
* where VTUNE crosses its tap whatever the corner
xrladder4 VDD tap3 VSS rppd w=0.5u l=30.2u  $ 16 kohm, tap3 near 0.71 VDD
xrladder3 tap3 tap2 VSS rppd w=0.5u l=17.5u  $ 9.2 kohm, tap2 near 0.54 VDD
xrladder2 tap2 tap1 VSS rppd w=0.5u l=8u  $ 4.2 kohm, tap1 near 0.46 VDD
xrladder1 tap1 tap0 VSS rppd w=0.5u l=11.1u  $ 5.8 kohm, tap0 near 0.33 VDD
xrladder0 tap0 ladderfoot VSS rppd w=0.5u l=28.5u  $ 15 kohm, about 24 uA down the ladder
xladderon ladderfoot EN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ cuts the ladder when disabled, drops a few mV
xppull0 vg0 nref VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1/20 of xpref, about 1.2 uA
xmreplica0 vg0 vg0 tap0 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ varactor length, weak inversion puts vgs near the slice's step
xppull1 vg1 nref VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1/20 of xpref, about 1.2 uA
xmreplica1 vg1 vg1 tap1 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ varactor length, weak inversion puts vgs near the slice's step
xppull2 vg2 nref VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1/20 of xpref, about 1.2 uA
xmreplica2 vg2 vg2 tap2 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ varactor length, weak inversion puts vgs near the slice's step
xppull3 vg3 nref VDD VDD sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 1/20 of xpref, about 1.2 uA
xmreplica3 vg3 vg3 tap3 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ varactor length, weak inversion puts vgs near the slice's step

* band inverters
xinv6 bb6 BAND6 VDD VSS sg13g2_inv_1
xinv5 bb5 BAND5 VDD VSS sg13g2_inv_1
xinv4 bb4 BAND4 VDD VSS sg13g2_inv_1
xinv3 bb3 BAND3 VDD VSS sg13g2_inv_1
xinv2 bb2 BAND2 VDD VSS sg13g2_inv_1
xinv1 bb1 BAND1 VDD VSS sg13g2_inv_1
xinv0 bb0 BAND0 VDD VSS sg13g2_inv_1

* bank
xcp6 TP p6 cap_cmim w=12.91u l=12.91u  $ 252 fF less the node's off capacitance gives 64x3.3 fF
xcn6 TN n6 cap_cmim w=12.91u l=12.91u  $ 252 fF less the node's off capacitance gives 64x3.3 fF
xsw6 p6 BAND6 n6 VSS sg13_lv_nmos w=94.98u l=0.13u ng=16 as=19.83p ad=18.05p ps=113.5u pd=101.1u  $ 1.48u scaled by the bit weight
xrp6 p6 bb6 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn6 n6 bb6 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp5 TP p5 cap_cmim w=9.205u l=9.205u  $ 128 fF less the node's off capacitance gives 32x3.3 fF
xcn5 TN n5 cap_cmim w=9.205u l=9.205u  $ 128 fF less the node's off capacitance gives 32x3.3 fF
xsw5 p5 BAND5 n5 VSS sg13_lv_nmos w=47.49u l=0.13u ng=8 as=10.8p ad=9.023p ps=63u pd=50.53u  $ 1.48u scaled by the bit weight
xrp5 p5 bb5 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn5 n5 bb5 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp4 TP p4 cap_cmim w=6.6u l=6.6u  $ 67 fF less the node's off capacitance gives 16x3.3 fF
xcn4 TN n4 cap_cmim w=6.6u l=6.6u  $ 67 fF less the node's off capacitance gives 16x3.3 fF
xsw4 p4 BAND4 n4 VSS sg13_lv_nmos w=23.74u l=0.13u ng=4 as=6.291p ad=4.511p ps=37.73u pd=25.26u  $ 1.48u scaled by the bit weight
xrp4 p4 bb4 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn4 n4 bb4 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp3 TP p3 cap_cmim w=4.788u l=4.788u  $ 35 fF less the node's off capacitance gives 8x3.3 fF
xcn3 TN n3 cap_cmim w=4.788u l=4.788u  $ 35 fF less the node's off capacitance gives 8x3.3 fF
xsw3 p3 BAND3 n3 VSS sg13_lv_nmos w=11.87u l=0.13u ng=2 as=4.036p ad=2.255p ps=25.1u pd=12.63u  $ 1.48u scaled by the bit weight
xrp3 p3 bb3 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn3 n3 bb3 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp2 TP p2 cap_cmim w=3.542u l=3.542u  $ 19 fF less the node's off capacitance gives 4x3.3 fF
xcn2 TN n2 cap_cmim w=3.542u l=3.542u  $ 19 fF less the node's off capacitance gives 4x3.3 fF
xsw2 p2 BAND2 n2 VSS sg13_lv_nmos w=5.94u l=0.13u ng=2 as=2.02p ad=1.129p ps=13.24u pd=6.7u  $ 1.48u scaled by the bit weight
xrp2 p2 bb2 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn2 n2 bb2 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp1 TP p1 cap_cmim w=2.667u l=2.667u  $ 11 fF less the node's off capacitance gives 2x3.3 fF
xcn1 TN n1 cap_cmim w=2.667u l=2.667u  $ 11 fF less the node's off capacitance gives 2x3.3 fF
xsw1 p1 BAND1 n1 VSS sg13_lv_nmos w=2.97u l=0.13u as=1.01p ad=1.01p ps=6.62u pd=6.62u  $ 1.48u scaled by the bit weight
xrp1 p1 bb1 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn1 n1 bb1 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp0 TP p0 cap_cmim w=2.059u l=2.059u  $ 6.7 fF less the node's off capacitance gives 1x3.3 fF
xcn0 TN n0 cap_cmim w=2.059u l=2.059u  $ 6.7 fF less the node's off capacitance gives 1x3.3 fF
xsw0 p0 BAND0 n0 VSS sg13_lv_nmos w=1.48u l=0.13u as=0.5032p ad=0.5032p ps=3.64u pd=3.64u  $ 1.48u, the unit switch
xrp0 p0 bb0 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn0 n0 bb0 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
.ends vco
