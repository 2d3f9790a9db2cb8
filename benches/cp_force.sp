cp forced vcp with the pump parked
.include header.spice
.include cells.spice
.options method=trap

.param sel1=0 sel0=0

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 200 mhz up and down of unequal width, complementary drive through kit inverters
vupin upin 0 pulse(0 {vdd} 1n 30p 30p 1.5n 5n)
vupinb upinb 0 pulse({vdd} 0 1n 30p 30p 1.5n 5n)
vdnin dnin 0 pulse(0 {vdd} 1.2n 30p 30p 0.5n 5n)
vdninb dninb 0 pulse({vdd} 0 1.2n 30p 30p 0.5n 5n)
xdrvup up upinb vdd vss sg13g2_inv_1
xdrvupb upb upin vdd vss sg13g2_inv_1
xdrvdn dn dninb vdd vss sg13g2_inv_1
xdrvdnb dnb dnin vdd vss sg13g2_inv_1

* code 39, forced, enabled
xicp5 icp5 vdd vss sg13g2_tiehi
xicp4 icp4 vdd vss sg13g2_tielo
xicp3 icp3 vdd vss sg13g2_tielo
xicp2 icp2 vdd vss sg13g2_tiehi
xicp1 icp1 vdd vss sg13g2_tiehi
xicp0 icp0 vdd vss sg13g2_tiehi
xfrc frc vdd vss sg13g2_tiehi
vfsel1 fsel1 0 {vdd*sel1}
vfsel0 fsel0 0 {vdd*sel0}
xen en vdd vss sg13g2_tiehi

xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
xlpf vcp vtune vss lpf

.control
set noaskquit
foreach select 00 01 10
  if $select = 00
    alterparam sel1 = 0
    alterparam sel0 = 0
    let fraction = 0.5
  end
  if $select = 01
    alterparam sel1 = 0
    alterparam sel0 = 1
    let fraction = 0.375
  end
  if $select = 10
    alterparam sel1 = 1
    alterparam sel0 = 0
    let fraction = 0.625
  end
  reset
  tran 10p 80n 0 10p
  let target = fraction * v(vdd)[0]
  meas tran vcpmax max v(vcp) from=20n to=80n
  meas tran vcpmin min v(vcp) from=20n to=80n
  meas tran vtunemax max v(vtune) from=20n to=80n
  meas tran vtunemin min v(vtune) from=20n to=80n
  meas tran vdummy avg v(xcp.dummy) from=20n to=80n
  let highdev = 1000 * (vcpmax - target)
  let lowdev = 1000 * (vcpmin - target)
  let tunehigh = 1000 * (vtunemax - target)
  let tunelow = 1000 * (vtunemin - target)
  let dummydev = 1000 * (vdummy - target)
  echo "fsel $select target $&target vcp_dev_mv $&lowdev $&highdev vtune_dev_mv $&tunelow $&tunehigh dummy_dev_mv $&dummydev"
end
quit
.endc
.end
