.subckt pll_core REF CK0_P CK0_N CK90_P CK90_N LCLK FDIVL
+ BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 ICP5 ICP4 ICP3 ICP2 ICP1 ICP0
+ FRC FSEL1 FSEL0 EN_BIAS EN_VCO EN_CP GATE CLR
+ Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* reference and phase detector
xrefbuf REF REFCK LCLK VDD VSS refbuf
xpfd REFCK FDIV UP UPB DN DNB VDD VSS pfd

* pump, filter, bias
xcp UP UPB DN DNB VCP ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 FRC FSEL1 FSEL0 EN_CP IBCP VDD VSS cp
xlpf VCP VTUNE VSS lpf
xbias EN_BIAS IBCP IBCML IBVCO IBBUF VDD VSS bias

* oscillator
xvco TP TN VTUNE BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 EN_VCO IBVCO VDD VSS vco
xcoil TP TN VDD VSS coil

* quadrature divider and feedback chain
xiqdiv TP TN IP IN QP QN CK0_P CK0_N CK90_P CK90_N IBCML IBBUF VDD VSS iqdiv
xdivq QP QN D2P D2N IBCML VDD VSS div2
xdivi IP IN DUMP DUMN IBCML VDD VSS div2
xtspc D2P D2N F800 VDD VSS tspc
xtspcdummy DUMP DUMN F800DUMMY VDD VSS tspc
xdiv4 F800 FDIV FDIVL VDD VSS div4
xfcount F800 GATE CLR Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS fcount

* estimated wire loads
cw_tp TP VSS 10f
cw_tn TN VSS 10f
cw_ip IP VSS 5f
cw_in IN VSS 5f
cw_qp QP VSS 5f
cw_qn QN VSS 5f
cw_d2p D2P VSS 5f
cw_d2n D2N VSS 5f
cw_dump DUMP VSS 5f
cw_dumn DUMN VSS 5f
cw_f800 F800 VSS 10f
cw_fdiv FDIV VSS 10f
cw_refck REFCK VSS 10f
cw_up UP VSS 5f
cw_upb UPB VSS 5f
cw_dn DN VSS 5f
cw_dnb DNB VSS 5f
cw_vcp VCP VSS 10f
cw_vtune VTUNE VSS 20f
cw_ibcp IBCP VSS 20f
cw_ibcml IBCML VSS 30f
cw_ibvco IBVCO VSS 20f
cw_ibbuf IBBUF VSS 20f
.ends pll_core
