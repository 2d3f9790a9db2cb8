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
echo "vcp_v offset_ps charge_fc"
foreach level 0.3 0.6 0.9
  foreach offset -155 -20 0 20 155
    alterparam vhold = $level
    alterparam offset = {$offset*1e-12}
    reset
    * the second cycle is measured, because later ones differ by under 0.2 fC
    tran 5p 11.5n 0 5p
    meas tran charge integ i(vmeas) from=6n to=11n
    let charge_fc = 1e15 * charge
    echo "charge $level $offset $&charge_fc"
    if $offset = -155
      set early = $&charge_fc
    end
    if $offset = -20
      set lead = $&charge_fc
    end
    if $offset = 0
      set centre = $&charge_fc
    end
    if $offset = 20
      set lag = $&charge_fc
    end
    if $offset = 155
      set late = $&charge_fc
    end
    destroy all
  end
  let current_ua = 1e3 * (($late) - ($early)) / 310
  let zero_offset_ps = -($centre) * 40 / (($lag) - ($lead))
  echo "vcp $level current_ua $&current_ua zero_crossing_ps $&zero_offset_ps"
end
quit
.endc
.end
