pump in the loop around a behavioural oscillator of band 49 at typical
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}

* reference through its source impedance
vref refsource 0 pulse(0 {vdd} 10.09370n 50p 50p 2.45000n 5.00000n)
rref refsource ref 50

* preset codes from tie cells
xtie_band6 band6 vdd 0 sg13g2_tielo
xtie_band5 band5 vdd 0 sg13g2_tiehi
xtie_band4 band4 vdd 0 sg13g2_tiehi
xtie_band3 band3 vdd 0 sg13g2_tielo
xtie_band2 band2 vdd 0 sg13g2_tielo
xtie_band1 band1 vdd 0 sg13g2_tielo
xtie_band0 band0 vdd 0 sg13g2_tiehi
xtie_icp5 icp5 vdd 0 sg13g2_tiehi
xtie_icp4 icp4 vdd 0 sg13g2_tielo
xtie_icp3 icp3 vdd 0 sg13g2_tielo
xtie_icp2 icp2 vdd 0 sg13g2_tiehi
xtie_icp1 icp1 vdd 0 sg13g2_tiehi
xtie_icp0 icp0 vdd 0 sg13g2_tiehi
xtie_encp en_cp vdd 0 sg13g2_tiehi
xtie_fsel1 fsel1 vdd 0 sg13g2_tielo
xtie_fsel0 fsel0 vdd 0 sg13g2_tielo
xtie_enbias en_bias vdd 0 sg13g2_tiehi
xtie_envco en_vco vdd 0 sg13g2_tiehi
xtie_gate gate vdd 0 sg13g2_tielo
xtie_clr clr vdd 0 sg13g2_tiehi

* VTUNE forced and the pump parked until the sequencer's buffer releases FRC
vforce force_source 0 pulse({vdd} 0 11.59370n 50p 50p 1 2)
rforce force_source force_in 1k
xforce frc force_in vdd 0 sg13g2_buf_1

xrefbuf ref refck lclk vdd 0 refbuf
xpfd refck fdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en_cp ibcp vdd 0 cp
xlpf vcp vtune 0 lpf
xbias en_bias ibcp ibcml ibvco ibbuf vdd 0 bias

* behavioural oscillator: phase in feedback cycles
btheta 0 theta i=pwl(v(vtune), 0.3000, 1.982688e+08, 0.4500, 1.987812e+08, 0.6000, 1.999562e+08, 0.7500, 2.008000e+08, 0.9000, 2.011031e+08)
ctheta theta 0 1
cvaractor vtune 0 0.15p
* behavioural divider output, about 30 ps edges
bfdiv fdiv_source 0 v={vdd/2*(1+tanh(58*sin(2*pi*v(theta)-pi/2)))}
rfdiv fdiv_source fdiv 100

* estimated wire loads as in pll_core
cw_fdiv fdiv 0 10f
cw_refck refck 0 10f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_vcp vcp 0 10f
cw_vtune vtune 0 20f
cw_ibcp ibcp 0 20f
cw_lclk lclk 0 30f

.ic v(theta)=-1.749562500
.options method=trap reltol=1e-3
.control
save v(refck) v(fdiv) v(vtune)
tran 2p 510.00000n 0 50.0p
wrdata cp_loop.txt v(refck) v(fdiv) v(vtune)
.endc
.end
