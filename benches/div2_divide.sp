div2 divides a 3.2 GHz CML clock, loaded by tspc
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

.tran 2p 20n
.control
run
let out_diff = v(op) - v(on)
meas tran t_first when out_diff=0 rise=10
meas tran t_last when out_diff=0 rise=20
let f_out = 10/(t_last - t_first)
print f_out
meas tran t_down when out_diff=0 fall=1 from=$&t_first
let duty = (t_down - t_first)*f_out
print duty
meas tran out_offset avg out_diff from=$&t_first to=$&t_last
meas tran swing_max max out_diff from=10n to=20n
meas tran swing_min min out_diff from=10n to=20n
meas tran op_high max v(op) from=10n to=20n
meas tran op_low min v(op) from=10n to=20n
meas tran supply avg i(vdd) from=10n to=20n
let power = -supply*{vdd} - 100u*{vdd}
print power[0]
rusage trantime tranpoints
.endc
.end
