div4 divides an 800 MHz CMOS clock, loaded by the pfd and the logic
.include header.spice
.include cells.spice
.options method=trap
.param fin=800meg edge=30p
.param period={1/fin}

* supplies
vdd vdd 0 {vdd}
vdd_div4 vdd_div4 0 {vdd}
vdd_load vdd_load 0 {vdd}

* tspc output buffer
vclock source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rsource source drive 50
xdriver in drive vdd 0 sg13g2_inv_2

xdut in fdiv fdivl vdd_div4 0 div4

* counter input
xcount0 count_q0 count_n0 in count_n0 vdd_load vdd_load 0 sg13g2_dfrbp_1
xcount1 count_q1 count_n1 in count_n1 vdd_load vdd_load 0 sg13g2_dfrbp_1
cw_count in 0 10f

* pfd input inverters
xpfd_a pfd_a fdiv vdd_load 0 sg13g2_inv_1
xpfd_b pfd_b fdiv vdd_load 0 sg13g2_inv_1
cw_fdiv fdiv 0 5f

* logic clock pin
xlogic logic_q logic_n fdivl logic_n vdd_load vdd_load 0 sg13g2_dfrbp_1
cw_fdivl fdivl 0 20f

.tran 5p 30n
.control
run
let half = {vdd}/2
let low = {vdd}*0.2
let high = {vdd}*0.8
let tenth = {vdd}*0.1
let ninetieth = {vdd}*0.9
meas tran t_first when v(fdiv)=half rise=2
meas tran t_last when v(fdiv)=half rise=5
let f_fdiv = 3/(t_last - t_first)
print f_fdiv
meas tran t_fall when v(fdiv)=half fall=1 from=$&t_first
let duty = (t_fall - t_first)*f_fdiv
print duty
meas tran rise_start when v(fdiv)=low rise=3
meas tran rise_end when v(fdiv)=high rise=3
meas tran rise_10 when v(fdiv)=tenth rise=3
meas tran rise_90 when v(fdiv)=ninetieth rise=3
meas tran fall_start when v(fdiv)=high fall=3
meas tran fall_end when v(fdiv)=low fall=3
meas tran fdivl_start when v(fdivl)=low rise=3
meas tran fdivl_end when v(fdivl)=high rise=3
let rise_20_80 = rise_end - rise_start
let rise_10_90 = rise_90 - rise_10
let fall_80_20 = fall_end - fall_start
let fdivl_rise_20_80 = fdivl_end - fdivl_start
print rise_20_80 rise_10_90 fall_80_20 fdivl_rise_20_80
meas tran t_fdiv when v(fdiv)=half rise=3
meas tran t_clock when v(in)=half rise=last to=$&t_fdiv
let delay_in_fdiv = t_fdiv - t_clock
print delay_in_fdiv
meas tran t_fdivl when v(fdivl)=half rise=3
let skew_fdivl = t_fdivl - t_fdiv
print skew_fdivl
meas tran supply avg i(vdd_div4) from=t_first to=t_last
let power = -supply*{vdd}
print power[0]
rusage trantime tranpoints
.endc
.end
