cp start-up from en with vcp forced
.include header.spice
.include cells.spice
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code 39, forced to vdd/2, up and down idle
xicp5 icp5 vdd vss sg13g2_tiehi
xicp4 icp4 vdd vss sg13g2_tielo
xicp3 icp3 vdd vss sg13g2_tielo
xicp2 icp2 vdd vss sg13g2_tiehi
xicp1 icp1 vdd vss sg13g2_tiehi
xicp0 icp0 vdd vss sg13g2_tiehi
xfrc frc vdd vss sg13g2_tiehi
xfsel1 fsel1 vdd vss sg13g2_tielo
xfsel0 fsel0 vdd vss sg13g2_tielo
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo
xup up high vdd vss sg13g2_inv_1
xupb upb low vdd vss sg13g2_inv_1
xdn dn high vdd vss sg13g2_inv_1
xdnb dnb low vdd vss sg13g2_inv_1

* en rises at 10 ns through a kit buffer
ven ensource 0 pwl(0 0 10n 0 10.05n {vdd})
xen en ensource vdd vss sg13g2_buf_1

xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
xlpf vcp vtune vss lpf

.control
set noaskquit
tran 0.2n 2u 0 0.2n
let last = length(time) - 1
let vbpfinal = v(xcp.vbp)[last]
let vbnfinal = v(xcp.vbn)[last]
let vcpfinal = v(vcp)[last]
let vbperr = abs(v(xcp.vbp) - vbpfinal) - 1m
let vbnerr = abs(v(xcp.vbn) - vbnfinal) - 1m
let dummyfinal = v(xcp.dummy)[last] - vcpfinal
let dummyerr = abs(v(xcp.dummy) - v(vcp) - dummyfinal) - 1m
meas tran vbpsettle when vbperr=0 cross=last
meas tran vbnsettle when vbnerr=0 cross=last
meas tran dummysettle when dummyerr=0 cross=last
let vbp_ns = 1e9 * (vbpsettle - 10n)
let vbn_ns = 1e9 * (vbnsettle - 10n)
let dummy_ns = 1e9 * (dummysettle - 10n)
let dummy_mv = 1000 * dummyfinal
echo "start vbp_settle_ns $&vbp_ns vbn_settle_ns $&vbn_ns dummy_settle_ns $&dummy_ns final_dummy_offset_mv $&dummy_mv"
quit
.endc
.end
