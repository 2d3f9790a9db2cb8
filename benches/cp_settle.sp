cp forced vcp and vtune after each tap change, loop filter attached
.include header.spice
.include cells.spice
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* up and down idle through kit inverters
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo
xup up high vdd vss sg13g2_inv_1
xupb upb low vdd vss sg13g2_inv_1
xdn dn high vdd vss sg13g2_inv_1
xdnb dnb low vdd vss sg13g2_inv_1

* code 52, forced, enabled
xicp5 icp5 vdd vss sg13g2_tiehi
xicp4 icp4 vdd vss sg13g2_tiehi
xicp3 icp3 vdd vss sg13g2_tielo
xicp2 icp2 vdd vss sg13g2_tiehi
xicp1 icp1 vdd vss sg13g2_tielo
xicp0 icp0 vdd vss sg13g2_tielo
xfrc frc vdd vss sg13g2_tiehi
xen en vdd vss sg13g2_tiehi

* the logic's tap sequence through kit buffers: vdd/2, then 3/8, 5/8 and vdd/2 again, 1.5 us apart
vsel1 sel1in 0 pwl(0 0 1.55u 0 1.5505u {vdd} 3.05u {vdd} 3.0505u 0)
vsel0 sel0in 0 pwl(0 0 0.05u 0 0.0505u {vdd} 1.55u {vdd} 1.5505u 0)
xbufsel1 fsel1 sel1in vdd vss sg13g2_buf_1
xbufsel0 fsel0 sel0in vdd vss sg13g2_buf_1

xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
xlpf vcp vtune vss lpf

* estimated wire loads as in pll_core
cw_vcp vcp 0 10f
cw_vtune vtune 0 20f
* the oscillator's varactor load on vtune
cvaractor vtune 0 0.15p

.control
set noaskquit
tran 1n 4.6u 0 1n
let supply = v(vdd)[0]
* each step: its start, its tap and the tap before it
foreach step 1 2 3
  if $step = 1
    let start = 0.05u
    let tap = 0.375 * supply
    let before = 0.5 * supply
  end
  if $step = 2
    let start = 1.55u
    let tap = 0.625 * supply
    let before = 0.375 * supply
  end
  if $step = 3
    let start = 3.05u
    let tap = 0.5 * supply
    let before = 0.625 * supply
  end
  * 16 and 64 cycles of the 100 MHz logic clock
  let at16 = start + 160n
  let at64 = start + 640n
  meas tran vcp16 find v(vcp) at=$&at16
  meas tran tune16 find v(vtune) at=$&at16
  meas tran c2at16 find v(xlpf.nz) at=$&at16
  meas tran vcp64 find v(vcp) at=$&at64
  meas tran tune64 find v(vtune) at=$&at64
  meas tran c2at64 find v(xlpf.nz) at=$&at64
  let size_mv = 1000 * (tap - before)
  let vcp16_mv = 1000 * (vcp16 - tap)
  let tune16_mv = 1000 * (tune16 - tap)
  let lag16_mv = 1000 * (c2at16 - tap)
  let vcp64_mv = 1000 * (vcp64 - tap)
  let tune64_mv = 1000 * (tune64 - tap)
  let lag64_mv = 1000 * (c2at64 - tap)
  echo "step $step size_mv $&size_mv cycles16 vcp_mv $&vcp16_mv vtune_mv $&tune16_mv c2_lag_mv $&lag16_mv cycles64 vcp_mv $&vcp64_mv vtune_mv $&tune64_mv c2_lag_mv $&lag64_mv"
end
wrdata cp_settle.txt v(vcp) v(vtune) v(xlpf.nz)
quit
.endc
.end
