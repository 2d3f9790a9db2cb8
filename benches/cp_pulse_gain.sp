cp charge into the loop filter in the second cycle of a pulse, through the pfd
.options method=trap

.param period=5n edge=30p offset=0 code5=0 code4=1 code3=1 code2=0 code1=0 code0=1

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 200 MHz reference and feedback through 50 ohm with 30 ps edges, the feedback late by offset
vref refsource 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
rref refsource refck 50
vdiv divsource 0 pulse(0 {vdd} {2n+offset} {edge} {edge} {period/2-edge} {period})
rdiv divsource fdiv 50
xpfd refck fdiv up upb dn dnb vdd vss pfd
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* code from the parameters, enabled, not forced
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

* the loop filter with its wire loads, every node started at vdd/2
xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
vmeas vcp vcpfilter 0
xlpf vcpfilter vtune vss lpf
cw_vcp vcp 0 10f
cw_vtune vtune 0 20f
.ic v(vcpfilter)={vdd/2} v(xlpf.nz)={vdd/2} v(vtune)={vdd/2} v(xcp.vcpslow)={vdd/2}

.control
set noaskquit
foreach code 25 39 63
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
  foreach offset -100 100
    alterparam offset = {$offset*1e-12}
    reset
    * the second cycle: the first holds the pfd's start and the replica's first step
    tran 5p 11.5n 0 5p
    meas tran charge integ i(vmeas) from=6n to=11n
    let charge_fc = 1e15 * charge
    echo "pulse $code $offset $&charge_fc"
    destroy all
  end
end
quit
.endc
.end
