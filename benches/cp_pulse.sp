cp pulses in lock
.include header.spice
.include cells.spice
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ibcp reference
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* coincident 0.4 ns up and down at 200 mhz through kit inverters
vupin upin 0 pulse(0 {vdd} 1n 30p 30p 0.4n 5n)
vupinb upinb 0 pulse({vdd} 0 1n 30p 30p 0.4n 5n)
vdnin dnin 0 pulse(0 {vdd} 1n 30p 30p 0.4n 5n)
vdninb dninb 0 pulse({vdd} 0 1n 30p 30p 0.4n 5n)
xdrvup up upinb vdd vss sg13g2_inv_1
xdrvupb upb upin vdd vss sg13g2_inv_1
xdrvdn dn dninb vdd vss sg13g2_inv_1
xdrvdnb dnb dnin vdd vss sg13g2_inv_1

* code 39, enabled
xicp5 icp5 vdd vss sg13g2_tiehi
xicp4 icp4 vdd vss sg13g2_tielo
xicp3 icp3 vdd vss sg13g2_tielo
xicp2 icp2 vdd vss sg13g2_tiehi
xicp1 icp1 vdd vss sg13g2_tiehi
xicp0 icp0 vdd vss sg13g2_tiehi
* the operating point is solved forced and parked, so the replica loop starts
* settled and FRC can drop after the first idle cycle
vfrcin frcin 0 pwl(0 0 8n 0 8.1n {vdd})
xdrvfrc frc frcin vdd vss sg13g2_inv_1
xfsel1 fsel1 vdd vss sg13g2_tielo
xfsel0 fsel0 vdd vss sg13g2_tielo
xen en vdd vss sg13g2_tiehi

xcp up upb dn dnb vcp icp5 icp4 icp3 icp2 icp1 icp0 frc fsel1 fsel0 en ibcp vddpump vss cp
vddcp vddpump 0 {vdd}
vmeas vcp vcpfilter 0
xlpf vcpfilter vtune vss lpf

.control
set noaskquit
tran 5p 160n 0 5p
meas tran charge integ i(vmeas) from=60n to=160n
meas tran chargefirst integ i(vmeas) from=10n to=60n
meas tran vcpstart avg v(vcp) from=60n to=65n
meas tran vcpend avg v(vcp) from=155n to=160n
meas tran tunemax max v(vtune) from=155n to=160n
meas tran tunemin min v(vtune) from=155n to=160n
meas tran cpmax max v(vcp) from=155n to=160n
meas tran cpmin min v(vcp) from=155n to=160n
meas tran dummymax max v(xcp.dummy) from=155n to=160n
meas tran dummymin min v(xcp.dummy) from=155n to=160n
meas tran supply avg i(vddcp) from=60n to=160n
let cycle_charge_fc = 1e15 * charge / 20
let first_charge_fc = 1e15 * chargefirst / 10
let drift_uv_per_cycle = 1e6 * (vcpend - vcpstart) / 19
let tune_ripple_uv = 1e6 * (tunemax - tunemin)
let vcp_ripple_uv = 1e6 * (cpmax - cpmin)
let dummy_ripple_mv = 1000 * (dummymax - dummymin)
let power_uw = -1e6 * supply * v(vddpump)[0]
echo "first_ten_cycles_after_release_fc $&first_charge_fc"
echo "net_charge_per_cycle_fc $&cycle_charge_fc vcp_drift_uv_per_cycle $&drift_uv_per_cycle"
echo "vtune_ripple_pp_uv $&tune_ripple_uv vcp_ripple_pp_uv $&vcp_ripple_uv dummy_ripple_pp_mv $&dummy_ripple_mv"
echo "power_uw $&power_uw"
quit
.endc
.end
