cp net charge per reference cycle with the pfd, vcp held
.include header.spice
.include cells.spice
.options method=trap

.param period=5n edge=30p offset=0 vhold=0.6

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 200 MHz inputs through 50 ohm, fdiv late by offset
vref refsource 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period})
rref refsource refck 50
vdiv divsource 0 pulse(0 {vdd} {2n+offset} {edge} {edge} {period/2-edge} {period})
rdiv divsource fdiv 50
xpfd refck fdiv up upb dn dnb vdd vss pfd
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

* code 39, enabled, not forced
xicp5 icp5 vdd vss sg13g2_tiehi
xicp4 icp4 vdd vss sg13g2_tielo
xicp3 icp3 vdd vss sg13g2_tielo
xicp2 icp2 vdd vss sg13g2_tiehi
xicp1 icp1 vdd vss sg13g2_tiehi
xicp0 icp0 vdd vss sg13g2_tiehi
xfrc frc vdd vss sg13g2_tielo
xfsel1 fsel1 vdd vss sg13g2_tielo
xfsel0 fsel0 vdd vss sg13g2_tielo
xen en vdd vss sg13g2_tiehi

xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vdd vss cp
vmeas vcp vcphold 0
* 1 nF holds vcp, 10 kohm sets it at the operating point
chold vcphold 0 1n
rhold vhold vcphold 10k
vset vhold 0 {vhold}

.control
set noaskquit
echo "vcp_v offset_ps charge_fc expected_fc"
foreach level 0.4 0.6 0.8
  foreach offset -155 0 155
    alterparam vhold = $level
    alterparam offset = {$offset*1e-12}
    reset
    tran 5p 37n 0 5p
    meas tran charge integ i(vmeas) from=11n to=36n
    let charge_fc = 1e15 * charge / 5
    let expected_fc = 1e15 * 407e-6 * $offset * 1e-12
    echo "charge $level $offset $&charge_fc $&expected_fc"
    destroy all
  end
end
quit
.endc
.end
