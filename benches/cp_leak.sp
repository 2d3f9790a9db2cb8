cp current into vcp in lock with up and down idle, and with the pump disabled
.include header.spice
.include cells.spice
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code 52, not forced
xicp5 icp5 vdd vss sg13g2_tiehi
xicp4 icp4 vdd vss sg13g2_tiehi
xicp3 icp3 vdd vss sg13g2_tielo
xicp2 icp2 vdd vss sg13g2_tiehi
xicp1 icp1 vdd vss sg13g2_tielo
xicp0 icp0 vdd vss sg13g2_tielo
xfrc frc vdd vss sg13g2_tielo
xfsel1 fsel1 vdd vss sg13g2_tielo
xfsel0 fsel0 vdd vss sg13g2_tielo
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* up and down idle through kit inverters, pump enabled and disabled
xup up high vdd vss sg13g2_inv_1
xupb upb low vdd vss sg13g2_inv_1
xdn dn high vdd vss sg13g2_inv_1
xdnb dnb low vdd vss sg13g2_inv_1
xcpidle up upb dn dnb vcpidle icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 high ibcp vdd vss cp
vmeasidle vcp vcpidle 0
xcpoff up upb dn dnb vcpoff icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 low ibcp vdd vss cp
vmeasoff vcp vcpoff 0

vvcp vcp 0 0.6

.control
set noaskquit
dc vvcp 0.3 0.9 0.01
let idle = 1e9 * i(vmeasidle)
let disabled = 1e9 * i(vmeasoff)
let idleworst = vecmax(abs(idle))
let disabledworst = vecmax(abs(disabled))
foreach vpoint 0.3 0.45 0.6 0.75 0.9
  let n = floor(($vpoint - 0.3) / 0.01 + 0.5)
  let a = idle[n]
  let b = disabled[n]
  echo "leak vcp $vpoint idle_na $&a disabled_na $&b"
end
echo "idle_worst_na $&idleworst disabled_worst_na $&disabledworst"
quit
.endc
.end
