pfd reset overlap, up/down skew and complementary alignment with the inputs in phase
.include header.spice
.include cells.spice

.param period=5n edge=30p offset=0 half={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0

* 200 MHz inputs through 50 ohm
vref refsource 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref refsource refck 50
vdiv divsource 0 pulse(0 {vdd} {1n+offset} {edge} {edge} {period/2-edge} {period})
rdiv divsource fdiv 50

xpfd refck fdiv up upb dn dnb vdd vss pfd

* pump switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.options method=trap
.tran 5p 26n

.meas tran up_rise when v(up)=half rise=4
.meas tran up_fall when v(up)=half fall=4
.meas tran dn_rise when v(dn)=half rise=4
.meas tran dn_fall when v(dn)=half fall=4
.meas tran upb_fall when v(upb)=half fall=4
.meas tran upb_rise when v(upb)=half rise=4
.meas tran dnb_fall when v(dnb)=half fall=4
.meas tran dnb_rise when v(dnb)=half rise=4
.meas tran ref_rise when v(refck)=half rise=4
.meas tran up_edge trig v(up) val={0.2*vdd} rise=4 targ v(up) val={0.8*vdd} rise=4
.meas tran supply avg i(vdd) from=6n to=26n

.meas tran overlap_up param='up_fall-up_rise'
.meas tran overlap_dn param='dn_fall-dn_rise'
.meas tran skew_rise param='dn_rise-up_rise'
.meas tran skew_fall param='dn_fall-up_fall'
.meas tran up_align_rise param='up_rise-upb_fall'
.meas tran up_align_fall param='up_fall-upb_rise'
.meas tran dn_align_rise param='dn_rise-dnb_fall'
.meas tran dn_align_fall param='dn_fall-dnb_rise'
.meas tran refck_to_up param='up_rise-ref_rise'
.meas tran power param='-supply*vdd'
.end
