cp up and down current against vcp
.include header.spice
.include cells.spice
.options method=trap

.param code5=0 code4=1 code3=1 code2=1 code1=0 code0=1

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
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* up only, down only, both, each through kit inverters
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

xbothup bothup low vdd vss sg13g2_inv_1
xbothupb bothupb high vdd vss sg13g2_inv_1
xbothdn bothdn low vdd vss sg13g2_inv_1
xbothdnb bothdnb high vdd vss sg13g2_inv_1
xcpboth bothup bothupb bothdn bothdnb vcpboth icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
vmeasboth vcp vcpboth 0

xoffup offup low vdd vss sg13g2_inv_1
xoffupb offupb high vdd vss sg13g2_inv_1
xoffdn offdn high vdd vss sg13g2_inv_1
xoffdnb offdnb low vdd vss sg13g2_inv_1
xcpoff offup offupb offdn offdnb vcpoff icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 low ibcp vddoff vss cp
vmeasoff vcp vcpoff 0
vddoff vddoff 0 {vdd}

vvcp vcp 0 0.6

.control
set noaskquit
foreach code 25 35 39 50 63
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
  dc vvcp 0.25 0.95 0.01
  let ioffmax = 1e9 * vecmax(abs(i(vmeasoff)))
  let ioffsupply = -1e9 * vddoff#branch[35]
  echo "code $code disabled pump current max_na $&ioffmax supply_na $&ioffsupply"
  let iup = -i(vmeasup)
  let idn = i(vmeasdn)
  let inet = -i(vmeasboth)
  let ipivot = 0.5 * (iup[35] + idn[35])
  * the last point is the forced lock voltage, vdd/2
  let half = v(vdd)[0] / 2
  foreach vpoint 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 half
    let n = floor(($vpoint - 0.25) / 0.01 + 0.5)
    let a = iup[n]
    let b = idn[n]
    let mis = 100 * (a - b) / (0.5 * (a + b))
    let net = inet[n]
    let updev = 100 * (a / ipivot - 1)
    let dndev = 100 * (b / ipivot - 1)
    let vnow = v(vcp)[n]
    echo "code $code vcp $&vnow iup $&a idn $&b mismatch_pct $&mis both_on_net $&net up_dev_pct $&updev dn_dev_pct $&dndev"
  end
end
quit
.endc
.end
