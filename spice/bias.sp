.subckt bias EN IBCP IBCML IBVCO IBBUF VDD VSS
* enable
xinv ENB EN VDD VSS sg13g2_inv_1

* beta multiplier
xmp1 NG PG VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 20 uA branch in 10 uA units, l 2u holds the supply sensitivity down
xmp2 PG PG VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches xmp1
xmn1 NG NG VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ moderate inversion at 20 uA, l 2u for ro
xmn2 PG NG NR VSS sg13_lv_nmos w=8u l=2u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ k = 4 against xmn1
xrs NR VSS VSS rppd w=1u l=18.5u  $ 4.9 kohm sets the 20 uA core current

* start-up
xsu1 SU ENB VDD VDD sg13_lv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak pull-up, about 1 uA
xsu2 SU NG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ half of xmn1, sinks 10 uA once the core runs
xsu3 PG SU VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ kicks the pmos gate low from zero current

* vbe over r
xmpq VBE PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ one 10 uA unit into the diode
xq1 VBE VBE VSS VSS npn13G2 Nx=1  $ smallest emitter, 10 uA
xmt OT NG VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA tail, half the core branch
xma OA VBE OT VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ wide pair keeps the tail in saturation at 125 C
xmb OB VR OT VSS sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches xma
xml1 OA OB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same density as xmpr, no systematic offset
xml2 OB OB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches xml1
xmpr VR OA VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 20 uA into xrv
xrv VR VSS VSS rppd w=0.5u l=71.1u  $ vbe/r of 20 uA at 25 C
xrz OA NZ VSS rppd w=1u l=30.5u  $ 8 kohm, puts the miller zero in the left half plane
xcc NZ VR cap_cmim w=25.8u l=25.8u  $ 1 pF miller

* output legs
xlcp IBCP PG VDD VDD sg13_lv_pmos w=8u l=2u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 20 uA
xlcml IBCML PG VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 100 uA
xlbuf IBBUF PG VDD VDD sg13_lv_pmos w=8u l=2u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 100 uA
xlvg IBVCO PG VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 12.5 uA constant-gm share, rises toward 125 C
xlvb IBVCO OA VDD VDD sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 12.5 uA vbe/r share, holds the swing at -40 C

* output diodes
xdcp IBCP IBCP VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ interface diode, 20 uA
xdcml IBCML IBCML VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ interface diode, 100 uA
xdbuf IBBUF IBBUF VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ interface diode, 100 uA
xdvco IBVCO IBVCO VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ interface diode, 25 uA

* disable
xoff1 PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff2 OA EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff3 NG ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff4 SU ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff5 IBCP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff6 IBCML ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff7 IBVCO ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
xoff8 IBBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, only holds a gate at the rail
.ends bias
