cp up to down match over vcp, the disabled pump's current, and the dc current at vdd/2
.options method=trap

.param code5=0 code4=1 code3=1 code2=0 code1=0 code0=1

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* code and static controls
vicp5 icp5 0 {vdd*code5}
vicp4 icp4 0 {vdd*code4}
vicp3 icp3 0 {vdd*code3}
vicp2 icp2 0 {vdd*code2}
vicp1 icp1 0 {vdd*code1}
vicp0 icp0 0 {vdd*code0}
xfrc frc vdd vss sg13g2_tielo
xfsel1 fsel1 vdd vss sg13g2_tielo
xfsel0 fsel0 vdd vss sg13g2_tielo
xen en vdd vss sg13g2_tiehi
* the logic holds FRC high while EN is low
xfrcoff frcoff vdd vss sg13g2_tiehi
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* up only, down only and disabled, each through kit inverters
xupup upup low vdd vss sg13g2_inv_1
xupupb upupb high vdd vss sg13g2_inv_1
xupdn updn high vdd vss sg13g2_inv_1
xupdnb updnb low vdd vss sg13g2_inv_1
xcpup upup upupb updn updnb vcpup icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
vmeasup vcp vcpup 0

xdnup dnup high vdd vss sg13g2_inv_1
xdnupb dnupb low vdd vss sg13g2_inv_1
xdndn dndn low vdd vss sg13g2_inv_1
xdndnb dndnb high vdd vss sg13g2_inv_1
xcpdn dnup dnupb dndn dndnb vcpdn icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
vmeasdn vcp vcpdn 0

xoffup offup low vdd vss sg13g2_inv_1
xoffupb offupb high vdd vss sg13g2_inv_1
xoffdn offdn high vdd vss sg13g2_inv_1
xoffdnb offdnb low vdd vss sg13g2_inv_1
xcpoff offup offupb offdn offdnb vcpoff icp5 icp4 icp3 icp2 icp1 icp0 frcoff fsel1 fsel0 low ibcp vdd vss cp
vmeasoff vcp vcpoff 0

* the static pumps' operating point is taken at vdd/2, where the pulse gain's dc current is read
vvcp vcp 0 {vdd/2}


.control
set noaskquit
let worst = 0
let leak = 0
foreach code 25 39 50 57 63
  let c = $code
  let b5 = floor(c / 32)
  let b4 = floor(c / 16) - 2 * floor(c / 32)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b0 = c - 2 * floor(c / 2)
  alterparam code5 = $&b5
  alterparam code4 = $&b4
  alterparam code3 = $&b3
  alterparam code2 = $&b2
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  reset
  op
  let upmid = -1e6 * i(vmeasup)
  let downmid = 1e6 * i(vmeasdn)
  echo "dc $code $&upmid $&downmid"
  destroy all
  dc vvcp 0.3 0.9 0.05
  let iup = -i(vmeasup)
  let idn = i(vmeasdn)
  let mismatch = 100 * (iup - idn) / (0.5 * (iup + idn))
  let codeworst = vecmax(abs(mismatch))
  let codeleak = 1e9 * vecmax(abs(i(vmeasoff)))
  echo "note: code $code worst up to down $&codeworst % over 0.3 to 0.9 V, disabled pump $&codeleak nA"
  if codeworst > worst
    let worst = codeworst
  end
  if codeleak > leak
    let leak = codeleak
  end
  destroy all
end
echo "match_pct = $&worst"
echo "disabled_na = $&leak"
quit
.endc
.end
