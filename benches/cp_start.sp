cp start-up from en with vcp forced, and the release of frc after an icp write
.include header.spice
.include cells.spice
.options method=trap

* start-up run: code 39 throughout, frc high and the filter held until en; the release runs set these below
.param before5=1 before4=0 before3=0 before2=1 before1=1 before0=1
.param after5=1 after4=0 after3=0 after2=1 after1=1 after0=1
.param icpstep=1 frcfall=1 heldfilter=1

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* icp written at icpstep, through kit buffers
vicp5 icp5in 0 pwl(0 {vdd*before5} {icpstep} {vdd*before5} {icpstep+50p} {vdd*after5})
vicp4 icp4in 0 pwl(0 {vdd*before4} {icpstep} {vdd*before4} {icpstep+50p} {vdd*after4})
vicp3 icp3in 0 pwl(0 {vdd*before3} {icpstep} {vdd*before3} {icpstep+50p} {vdd*after3})
vicp2 icp2in 0 pwl(0 {vdd*before2} {icpstep} {vdd*before2} {icpstep+50p} {vdd*after2})
vicp1 icp1in 0 pwl(0 {vdd*before1} {icpstep} {vdd*before1} {icpstep+50p} {vdd*after1})
vicp0 icp0in 0 pwl(0 {vdd*before0} {icpstep} {vdd*before0} {icpstep+50p} {vdd*after0})
xbuficp5 icp5 icp5in vdd vss sg13g2_buf_1
xbuficp4 icp4 icp4in vdd vss sg13g2_buf_1
xbuficp3 icp3 icp3in vdd vss sg13g2_buf_1
xbuficp2 icp2 icp2in vdd vss sg13g2_buf_1
xbuficp1 icp1 icp1in vdd vss sg13g2_buf_1
xbuficp0 icp0 icp0in vdd vss sg13g2_buf_1

* forced to vdd/2 until frcfall, up and down idle
vfrc frcin 0 pwl(0 {vdd} {frcfall} {vdd} {frcfall+50p} 0)
xbuffrc frc frcin vdd vss sg13g2_buf_1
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

* with heldfilter set, vcp is held at vdd/2 until en rises, as if the filter had not moved while
* disabled; otherwise vcp starts where the disabled pump's leakage leaves it
bhold vcp 0 i = {heldfilter} * (time < 10n ? 1 : 0) * (v(vcp) - {vdd/2}) / 1k

* estimated wire loads as in pll_core
cw_vcp vcp 0 10f
cw_vtune vtune 0 20f
* the oscillator's varactor load on vtune
cvaractor vtune 0 0.15p

.control
set noaskquit

* start-up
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
destroy all

* release
* the logic holds frc high for 400 lclk cycles (4.01 us at 200 MHz) after en and writes icp 64 lclk
* cycles (0.64 us) before frc falls; code 35 is held from reset and the write goes to full scale, the
* largest step of the dac
foreach held 0 1
  alterparam heldfilter = $held
  alterparam before5 = 1
  alterparam before4 = 0
  alterparam before3 = 0
  alterparam before2 = 0
  alterparam before1 = 1
  alterparam before0 = 1
  alterparam after5 = 1
  alterparam after4 = 1
  alterparam after3 = 1
  alterparam after2 = 1
  alterparam after1 = 1
  alterparam after0 = 1
  alterparam icpstep = 3380n
  alterparam frcfall = 4020n
  reset
  tran 0.2n 5.4u 0 0.2n
  let tap = 0.5 * v(vdd)[0]
  meas tran vcpstart find v(vcp) at=5n
  meas tran vcpbefore find v(vcp) at=4010n
  meas tran c2before find v(xlpf.nz) at=4010n
  meas tran tunebefore find v(vtune) at=4010n
  meas tran vcphigh max v(vcp) from=4020n to=4070n
  meas tran vcplow min v(vcp) from=4020n to=4070n
  meas tran tune100 find v(vtune) at=4120n
  meas tran tune1us find v(vtune) at=5020n
  meas tran tune1u2 find v(vtune) at=5220n
  let start_v = vcpstart
  let forced_mv = 1000 * (vcpbefore - tap)
  let lag_mv = 1000 * (c2before - tap)
  let kickdown = 1000 * (vcplow - vcpbefore)
  let kickup = 1000 * (vcphigh - vcpbefore)
  let step100 = 1000 * (tune100 - tunebefore)
  let step1us = 1000 * (tune1us - tunebefore)
  let drift = 1000 * (tune1u2 - tune100)
  echo "release held_filter $held icp 35 to 63 vcp_at_en_v $&start_v vcp_forced_mv $&forced_mv c2_lag_mv $&lag_mv vcp_kick_mv $&kickdown to $&kickup vtune_step_mv 100ns $&step100 1us $&step1us vtune_drift_mv $&drift"
  destroy all
end
quit
.endc
.end
