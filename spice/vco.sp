.subckt vco TP TN VTUNE BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 EN IBVCO VDD VSS
* cross-coupled pair
xq1 TP b1 e VSS npn13G2 Nx=4  $ Nx 4 keeps vbe near 0.88 V at -40 C and 1.25 mA
xq2 TN b2 e VSS npn13G2 Nx=4  $ Nx 4 keeps vbe near 0.88 V at -40 C and 1.25 mA
xcc1 TN b1 cap_cmim w=5.4u l=5.4u  $ 45 fF against about 28 fF of base load gives k near 0.6
xcc2 TP b2 cap_cmim w=5.4u l=5.4u  $ 45 fF against about 28 fF of base load gives k near 0.6
xrb1 vb b1 VSS rppd w=0.5u l=19u  $ 10 kohm, well above the base reactance
xrb2 vb b2 VSS rppd w=0.5u l=19u  $ 10 kohm, well above the base reactance

* tail
xtail e gate VSS VSS sg13_lv_nmos w=100u l=0.5u ng=10 as=2.2e-11 ad=1.9e-11 ps=124.4u pd=103.8u  $ 2.5 mA, 25x the 4u bias diode

* base bias replica
xrreplica VDD vb VSS rppd w=1u l=11.4u  $ 0.17 V at 62.5 uA, vbc stays under 0.4 V at the top band
xqreplica vb vb ereplica VSS npn13G2 Nx=1  $ one emitter at 62.5 uA, about 70 mV below the core's vbe
xtreplica ereplica gate VSS VSS sg13_lv_nmos w=2.5u l=0.5u as=8.5e-13 ad=8.5e-13 ps=5.68u pd=5.68u  $ 1/40 of the tail, 62.5 uA
xcvb vb VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF holds vb against base current ripple

* enable
xinven enb EN VDD VSS sg13g2_inv_1
xpass IBVCO EN gate VSS sg13_lv_nmos w=1u l=0.13u as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u  $ passes a dc gate voltage only
xoff gate enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u  $ pulls the tail gate down when disabled
xcgate gate VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF shorts the tail gate at 2f0

* fixed tank capacitance
xcfixed TP TN cap_cmim w=18.2u l=18.2u  $ 0.5 pF differential centres the range on 6.3 GHz

* varactor
xvar1 VTUNE g1 VTUNE VSS sg13_lv_nmos w=12u l=0.5u ng=4 rfmode=1 as=3.18e-12 ad=2.28e-12 ps=20.12u pd=13.52u  $ 85 fF in inversion sets the local gain near 200 MHz/V
xvar2 VTUNE g2 VTUNE VSS sg13_lv_nmos w=12u l=0.5u ng=4 rfmode=1 as=3.18e-12 ad=2.28e-12 ps=20.12u pd=13.52u  $ 85 fF in inversion sets the local gain near 200 MHz/V
xcv1 TP g1 cap_cmim w=11.5u l=11.5u  $ 200 fF, over twice the varactor, keeps its swing small
xcv2 TN g2 cap_cmim w=11.5u l=11.5u  $ 200 fF, over twice the varactor, keeps its swing small
xrg1 vgate g1 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance
xrg2 vgate g2 VSS rppd w=0.5u l=38u  $ 20 kohm, well above the gate reactance

* varactor gate bias
xrtop VDD vgate VSS rppd w=0.5u l=190u  $ 100 kohm, about 2 uA through the replica
xmreplica vgate vgate vhalf VSS sg13_lv_nmos w=4u l=0.5u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u  $ varactor length, low density gives vgs near vt
xrhigh VDD vhalf VSS rppd w=0.5u l=38u  $ 20 kohm divider, 30 uA, stiff against the replica
xrlow vhalf VSS VSS rppd w=0.5u l=38u  $ 20 kohm divider, 30 uA, stiff against the replica

* band inverters
xinv6 bb6 BAND6 VDD VSS sg13g2_inv_1
xinv5 bb5 BAND5 VDD VSS sg13g2_inv_1
xinv4 bb4 BAND4 VDD VSS sg13g2_inv_1
xinv3 bb3 BAND3 VDD VSS sg13g2_inv_1
xinv2 bb2 BAND2 VDD VSS sg13g2_inv_1
xinv1 bb1 BAND1 VDD VSS sg13g2_inv_1
xinv0 bb0 BAND0 VDD VSS sg13g2_inv_1

* bank
xcp6 TP p6 cap_cmim w=12.54u l=12.54u  $ 238 fF less the node's off capacitance gives 64x3.1 fF
xcn6 TN n6 cap_cmim w=12.54u l=12.54u  $ 238 fF less the node's off capacitance gives 64x3.1 fF
xsw6 p6 BAND6 n6 VSS sg13_lv_nmos w=89.6u l=0.13u ng=16 as=1.87e-11 ad=1.702e-11 ps=107.5u pd=95.68u  $ 1.4u scaled by the bit weight
xrp6 p6 bb6 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn6 n6 bb6 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp5 TP p5 cap_cmim w=8.94u l=8.94u  $ 121 fF less the node's off capacitance gives 32x3.1 fF
xcn5 TN n5 cap_cmim w=8.94u l=8.94u  $ 121 fF less the node's off capacitance gives 32x3.1 fF
xsw5 p5 BAND5 n5 VSS sg13_lv_nmos w=44.8u l=0.13u ng=8 as=1.019e-11 ad=8.512e-12 ps=59.64u pd=47.84u  $ 1.4u scaled by the bit weight
xrp5 p5 bb5 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn5 n5 bb5 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp4 TP p4 cap_cmim w=6.41u l=6.41u  $ 63 fF less the node's off capacitance gives 16x3.1 fF
xcn4 TN n4 cap_cmim w=6.41u l=6.41u  $ 63 fF less the node's off capacitance gives 16x3.1 fF
xsw4 p4 BAND4 n4 VSS sg13_lv_nmos w=22.4u l=0.13u ng=4 as=5.936e-12 ad=4.256e-12 ps=35.72u pd=23.92u  $ 1.4u scaled by the bit weight
xrp4 p4 bb4 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn4 n4 bb4 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp3 TP p3 cap_cmim w=4.65u l=4.65u  $ 33 fF less the node's off capacitance gives 8x3.1 fF
xcn3 TN n3 cap_cmim w=4.65u l=4.65u  $ 33 fF less the node's off capacitance gives 8x3.1 fF
xsw3 p3 BAND3 n3 VSS sg13_lv_nmos w=11.2u l=0.13u ng=2 as=3.808e-12 ad=2.128e-12 ps=23.76u pd=11.96u  $ 1.4u scaled by the bit weight
xrp3 p3 bb3 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn3 n3 bb3 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp2 TP p2 cap_cmim w=3.44u l=3.44u  $ 18 fF less the node's off capacitance gives 4x3.1 fF
xcn2 TN n2 cap_cmim w=3.44u l=3.44u  $ 18 fF less the node's off capacitance gives 4x3.1 fF
xsw2 p2 BAND2 n2 VSS sg13_lv_nmos w=5.6u l=0.13u ng=2 as=1.904e-12 ad=1.064e-12 ps=12.56u pd=6.36u  $ 1.4u scaled by the bit weight
xrp2 p2 bb2 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn2 n2 bb2 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp1 TP p1 cap_cmim w=2.59u l=2.59u  $ 10.5 fF less the node's off capacitance gives 2x3.1 fF
xcn1 TN n1 cap_cmim w=2.59u l=2.59u  $ 10.5 fF less the node's off capacitance gives 2x3.1 fF
xsw1 p1 BAND1 n1 VSS sg13_lv_nmos w=2.8u l=0.13u as=9.52e-13 ad=9.52e-13 ps=6.28u pd=6.28u  $ 1.4u scaled by the bit weight
xrp1 p1 bb1 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn1 n1 bb1 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xcp0 TP p0 cap_cmim w=2.0u l=2.0u  $ 6.3 fF less the node's off capacitance gives 1x3.1 fF
xcn0 TN n0 cap_cmim w=2.0u l=2.0u  $ 6.3 fF less the node's off capacitance gives 1x3.1 fF
xsw0 p0 BAND0 n0 VSS sg13_lv_nmos w=1.4u l=0.13u as=4.76e-13 ad=4.76e-13 ps=3.48u pd=3.48u  $ 1.4u, scaled 2x a bit, keeps the msb's on-state q near 30
xrp0 p0 bb0 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
xrn0 n0 bb0 VSS rppd w=0.5u l=96u  $ 50 kohm holds the off drain at vdd with little loss
.ends vco
