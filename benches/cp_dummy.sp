cp dummy node against vcp with both currents parked in the dummy branch
.include header.spice
.include cells.spice
.options method=trap

.param code5=0 code4=0 code3=0 code2=0 code1=0 code0=0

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

* up and down both idle, so both currents run through the dummy branch
xup up high vdd vss sg13g2_inv_1
xupb upb low vdd vss sg13g2_inv_1
xdn dn high vdd vss sg13g2_inv_1
xdnb dnb low vdd vss sg13g2_inv_1
xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vddcp vss cp
vddcp vddcp 0 {vdd}
vvcp vcp 0 dc 0.6 ac 1

.control
set noaskquit
foreach code 0 25 39 50 63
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
  let offset = 1000 * (v(xcp.dummy) - v(vcp))
  let supply = -1e6 * i(vddcp)
  let worst = vecmax(abs(offset[5,65]))
  echo "dummy code $code worst_0.3_to_0.9_mv $&worst"
  foreach vpoint 0.25 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95
    let n = floor(($vpoint - 0.25) / 0.01 + 0.5)
    let o = offset[n]
    let p = supply[n]
    echo "dummy code $code vcp $vpoint offset_mv $&o supply_ua $&p"
  end
end

* small-signal tracking at code 39
alterparam code5 = 1
alterparam code4 = 0
alterparam code3 = 0
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
foreach vpoint 0.3 0.6 0.9
  alter vvcp dc = $vpoint
  ac dec 20 10k 1g
  let dummygain = db(v(xcp.dummy) / v(vcp))
  let dummypeak = vecmax(dummygain)
  meas ac dummyband when dummygain=-3 fall=1
  let dummyband_mhz = dummyband / 1e6
  echo "tracking vcp $vpoint dummy_peak_db $&dummypeak dummy_band_mhz $&dummyband_mhz"
  destroy
end
quit
.endc
.end
