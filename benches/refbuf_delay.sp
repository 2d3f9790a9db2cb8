refbuf reference to refck delay and logic clock division
.include header.spice
.include cells.spice

.param period=5n edge=50p half={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0
vddl vddl 0 {vdd}

* 200 MHz reference through 50 ohm
vref refsource 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref refsource ref 50

xrefbuf ref refck lclk vdd vss refbuf

* pfd input inverters and wire on refck
xpfdin loada refck vddl vss sg13g2_inv_1
xpfddummy loadb refck vddl vss sg13g2_inv_1
cwire refck 0 5f

* one logic clock pin and wire on lclk
xlogic q qbar lclk qbar vddl vddl vss sg13g2_dfrbp_1
clogic lclk 0 30f

.options method=trap
.tran 5p 46n

.meas tran ref_rise when v(ref)=half rise=5
.meas tran ref_fall when v(ref)=half fall=5
.meas tran refck_rise when v(refck)=half rise=5
.meas tran refck_fall when v(refck)=half fall=5
.meas tran delay_rise param='refck_rise-ref_rise'
.meas tran delay_fall param='refck_fall-ref_fall'
.meas tran refck_rise_time trig v(refck) val={0.2*vdd} rise=5 targ v(refck) val={0.8*vdd} rise=5
.meas tran refck_fall_time trig v(refck) val={0.8*vdd} fall=5 targ v(refck) val={0.2*vdd} fall=5

.meas tran lclk_rise1 when v(lclk)=half rise=2
.meas tran lclk_fall1 when v(lclk)=half fall=2
.meas tran lclk_rise2 when v(lclk)=half rise=3
.meas tran lclk_rise3 when v(lclk)=half rise=4
.meas tran lclk_period param='lclk_rise2-lclk_rise1'
.meas tran lclk_period_next param='lclk_rise3-lclk_rise2'
.meas tran lclk_high param='lclk_fall1-lclk_rise1'
.meas tran lclk_rise_time trig v(lclk) val={0.2*vdd} rise=3 targ v(lclk) val={0.8*vdd} rise=3
.meas tran lclk_max max v(lclk) from=10n to=46n
.meas tran lclk_min min v(lclk) from=10n to=46n

.meas tran supply avg i(vdd) from=6n to=46n
.meas tran power param='-supply*vdd'
.end
