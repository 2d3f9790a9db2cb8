div2 input swing range at 3.2 GHz, loaded by tspc
.include header.spice
.include cells.spice
.options method=trap
.param fin=3.2g swing=0.4 edge=40p
.param period={1/fin}

* supplies and bias
vdd vdd 0 {vdd}
vdd_tspc vdd_tspc 0 {vdd}
ibias vdd ibcml 100u
xbias ibcml ibcml 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* iqdiv q output, 400 ohm rppd loads at vdd - 0.2 V
vclock_p source_p 0 pulse({vdd-0.2-swing/2} {vdd-0.2+swing/2} 0 {edge} {edge} {period/2-edge} {period})
vclock_n source_n 0 pulse({vdd-0.2+swing/2} {vdd-0.2-swing/2} 0 {edge} {edge} {period/2-edge} {period})
rsource_p source_p cp 400
rsource_n source_n cn 400

xdut cp cn op on ibcml vdd 0 div2
xload op on out vdd_tspc 0 tspc
cw_out out 0 25f

* start the latches off their balanced point
.ic v(op)={vdd-0.1} v(on)={vdd-0.3}

* a swing divides when ratio_div2 reads 2 and ratio_out reads 4
.tran 2p 20n
.control
foreach amplitude 0.02 0.04 0.06 0.1 0.2 0.4 0.6 0.8
  alterparam swing = $amplitude
  reset
  run
  let supply = v(vdd)[0]
  let half = supply/2
  let out_diff = v(op) - v(on)
  let t_first = 0
  let t_last = 0
  let out_first = 0
  let out_last = 0
  meas tran t_first when out_diff=0 rise=10
  meas tran t_last when out_diff=0 rise=20
  meas tran out_first when v(out)=half rise=5
  meas tran out_last when v(out)=half rise=10
  meas tran swing_max max out_diff from=10n to=20n
  meas tran swing_min min out_diff from=10n to=20n
  let ratio_div2 = 3.2e9*(t_last - t_first)/10
  let ratio_out = 3.2e9*(out_last - out_first)/5
  let output_swing = swing_max - swing_min
  echo swing $amplitude
  print ratio_div2 ratio_out output_swing
end
.endc
.end
