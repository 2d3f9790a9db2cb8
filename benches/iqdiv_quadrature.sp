iqdiv quadrature from a 6.4 GHz tank
.include header.spice
.include cells.spice
.include strobe_load.sp

.param fin=6.4g amp=0.28
.options method=trap

vsupply VDD 0 {vdd}
vload VDDL 0 {vdd}
vnext VDDN 0 {vdd}

* bias diodes
ibcml VDDN IBCML 100u
xdcml IBCML IBCML 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
ibbuf VDDN IBBUF 100u
xdbuf IBBUF IBBUF 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* tank, half its parallel loss per side
vtp tank_p 0 sin({vdd} {amp} {fin} 0 0 0)
vtn tank_n 0 sin({vdd} {amp} {fin} 0 0 180)
rtp tank_p TP 180
rtn tank_n TN 180

xiq TP TN IP IN QP QN CK0_P CK0_N CK90_P CK90_N IBCML IBBUF VDD 0 iqdiv

* next dividers, Q used and I as dummy
xdivq QP QN divq_p divq_n IBCML VDDN 0 div2
xdivi IP IN divi_p divi_n IBCML VDDN 0 div2
cdivq_p divq_p 0 10f
cdivq_n divq_n 0 10f
cdivi_p divi_p 0 10f
cdivi_n divi_n 0 10f

xload0p CK0_P VDDL 0 strobe_load
xload0n CK0_N VDDL 0 strobe_load
xload90p CK90_P VDDL 0 strobe_load
xload90n CK90_N VDDL 0 strobe_load

* start the latches off their balanced point
.ic v(IP)={vdd-0.2} v(IN)={vdd-0.4} v(QP)={vdd-0.2} v(QN)={vdd-0.4}
.ic v(divq_p)={vdd-0.1} v(divq_n)={vdd-0.3} v(divi_p)={vdd-0.1} v(divi_n)={vdd-0.3}

.control
tran 2p 10n 0 2p
wrdata iqdiv_quadrature.data v(TP) v(TN) v(IP) v(IN) v(QP) v(QN) v(CK0_P) v(CK0_N) v(CK90_P) v(CK90_N) i(vsupply) i(vtp) i(vtn)
.endc
.end
