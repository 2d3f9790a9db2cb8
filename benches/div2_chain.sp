div2, tspc and div4 divide a 3.2 GHz CML clock by 16, then 3.1 GHz
.include header.spice
.include cells.spice
.options method=trap
.param fin=3.2g swing=0.4 edge=40p
.param period={1/fin}

* supplies and bias
vdd vdd 0 {vdd}
vdd_div2 vdd_div2 0 {vdd}
vdd_tspc vdd_tspc 0 {vdd}
vdd_div4 vdd_div4 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias vdd ibcml 100u
xbias ibcml ibcml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* iqdiv q output, 400 ohm rppd loads at vdd - 0.2 V
vclock_p source_p 0 pulse({vdd-0.2-swing/2} {vdd-0.2+swing/2} 0 {edge} {edge} {period/2-edge} {period})
vclock_n source_n 0 pulse({vdd-0.2+swing/2} {vdd-0.2-swing/2} 0 {edge} {edge} {period/2-edge} {period})
rsource_p source_p cp 400
rsource_n source_n cn 400

* divider chain
xdiv2 cp cn op on ibcml vdd_div2 0 div2
xtspc op on out vdd_tspc 0 tspc
xdiv4 out fdiv fdivl vdd_div4 0 div4

* counter input
xcount0 count_q0 count_n0 out count_n0 vdd_load vdd_load 0 sg13g2_dfrbp_1
xcount1 count_q1 count_n1 out count_n1 vdd_load vdd_load 0 sg13g2_dfrbp_1
cw_count out 0 10f

* pfd input inverters
xpfd_a pfd_a fdiv vdd_load 0 sg13g2_inv_1
xpfd_b pfd_b fdiv vdd_load 0 sg13g2_inv_1
cw_fdiv fdiv 0 5f

* logic clock pin
xlogic logic_q logic_n fdivl logic_n vdd_load vdd_load 0 sg13g2_dfrbp_1
cw_fdivl fdivl 0 20f

* start the latches off their balanced point
.ic v(op)={vdd-0.1} v(on)={vdd-0.3}

.tran 2p 36n
.control
foreach frequency 3.2e9 3.1e9
  alterparam fin = $frequency
  reset
  run
  echo input frequency $frequency
  let supply = v(vdd)[0]
  let half = supply/2
  let low = supply*0.2
  let high = supply*0.8
  let in_diff = v(cp) - v(cn)
  let out_diff = v(op) - v(on)
  meas tran t_start when v(fdiv)=half rise=1
  meas tran t_first when v(fdiv)=half rise=2
  meas tran t_last when v(fdiv)=half rise=6
  let ratio = $frequency*(t_last - t_first)/4
  print ratio
  meas tran t_fall when v(fdiv)=half fall=1 from=$&t_first
  let duty = (t_fall - t_first)*4/(t_last - t_first)
  print duty
  meas tran rise_start when v(fdiv)=low rise=5
  meas tran rise_end when v(fdiv)=high rise=5
  let fdiv_rise_20_80 = rise_end - rise_start
  print fdiv_rise_20_80
  meas tran t_fdiv when v(fdiv)=half rise=5
  meas tran t_out when v(out)=half rise=last to=$&t_fdiv
  meas tran t_div2 when out_diff=0 rise=last to=$&t_out
  meas tran t_in when in_diff=0 fall=last to=$&t_div2
  let delay_div2 = t_div2 - t_in
  let delay_tspc = t_out - t_div2
  let delay_div4 = t_fdiv - t_out
  let delay_in_fdiv = t_fdiv - t_in
  print delay_div2 delay_tspc delay_div4 delay_in_fdiv
  meas tran supply_div2 avg i(vdd_div2) from=t_first to=t_last
  meas tran supply_tspc avg i(vdd_tspc) from=t_first to=t_last
  meas tran supply_div4 avg i(vdd_div4) from=t_first to=t_last
  let power_div2 = -supply_div2*supply
  let power_tspc = -supply_tspc*supply
  let power_div4 = -supply_div4*supply
  print power_div2 power_tspc power_div4
  rusage trantime tranpoints
end
.endc
.end
