tspc divides a 1.6 GHz CML clock, loaded by div4 and the counter input
.include header.spice
.include cells.spice
.options method=trap
.param fin=1.6g swing=0.4 edge=60p common=0.97
.param period={1/fin}

* supplies
vdd vdd 0 {vdd}
vdd_tspc vdd_tspc 0 {vdd}
vdd_load vdd_load 0 {vdd}

* div2 output, 1.5 kohm rppd loads
vclock_p source_p 0 pulse({common-swing/2} {common+swing/2} 0 {edge} {edge} {period/2-edge} {period})
vclock_n source_n 0 pulse({common+swing/2} {common-swing/2} 0 {edge} {edge} {period/2-edge} {period})
rsource_p source_p cp 1.5k
rsource_n source_n cn 1.5k

xdut cp cn out vdd_tspc 0 tspc

* div4 and the counter input
xdiv4 out fdiv fdivl vdd_load 0 div4
xcount0 count_q0 count_n0 out count_n0 vdd_load vdd_load 0 sg13g2_dfrbp_1
xcount1 count_q1 count_n1 out count_n1 vdd_load vdd_load 0 sg13g2_dfrbp_1
cw_count out 0 10f
xpfd_a pfd_a fdiv vdd_load 0 sg13g2_inv_1
xpfd_b pfd_b fdiv vdd_load 0 sg13g2_inv_1
cw_fdiv fdiv 0 5f
xlogic logic_q logic_n fdivl logic_n vdd_load vdd_load 0 sg13g2_dfrbp_1
cw_fdivl fdivl 0 20f

.tran 5p 30n
.control
run
let half = {vdd}/2
let low = {vdd}*0.2
let high = {vdd}*0.8
meas tran t_first when v(out)=half rise=5
meas tran t_last when v(out)=half rise=20
let f_out = 15/(t_last - t_first)
print f_out
meas tran t_rise_start when v(out)=half rise=10
meas tran t_fall when v(out)=half fall=1 from=$&t_rise_start
let duty = (t_fall - t_rise_start)*f_out
print duty
meas tran rise_start when v(out)=low rise=10
meas tran rise_end when v(out)=high rise=10
meas tran fall_start when v(out)=high fall=10
meas tran fall_end when v(out)=low fall=10
let rise_20_80 = rise_end - rise_start
let fall_80_20 = fall_end - fall_start
print rise_20_80 fall_80_20
meas tran gate_high max xdut.gate_p from=20n to=30n
meas tran gate_low min xdut.gate_p from=20n to=30n
meas tran supply avg i(vdd_tspc) from=t_first to=t_last
let power = -supply*{vdd}
print power[0]
meas tran f_fdiv_first when v(fdiv)=half rise=2
meas tran f_fdiv_last when v(fdiv)=half rise=5
let f_fdiv = 3/(f_fdiv_last - f_fdiv_first)
print f_fdiv
rusage trantime tranpoints
.endc
.end
