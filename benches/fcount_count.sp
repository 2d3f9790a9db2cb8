fcount count of a 40 ns gate at 800 MHz, then clear
.include header.spice
.include cells.spice

.param period=1.25n edge=40p

vdd vdd 0 {vdd}
vss vss 0 0

* 800 MHz clock through 50 ohm
vin insource 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rin insource in 50

* gate and clear from the logic, edges half a period from the clock edges
vgate gatesource 0 pwl(0 0 10.0n 0 10.05n {vdd} 50.0n {vdd} 50.05n 0)
rgate gatesource gate 50
vclear clearsource 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 62n 0 62.05n {vdd} 66n {vdd} 66.05n 0)
rclear clearsource clr 50

xcount in gate clr q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss fcount

* logic register inputs and wire
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f

.options method=trap
.tran 5p 72n

.meas tran count_bit0 find v(q0) at=60n
.meas tran count_bit1 find v(q1) at=60n
.meas tran count_bit2 find v(q2) at=60n
.meas tran count_bit3 find v(q3) at=60n
.meas tran count_bit4 find v(q4) at=60n
.meas tran count_bit5 find v(q5) at=60n
.meas tran count_bit6 find v(q6) at=60n
.meas tran count_bit7 find v(q7) at=60n
.meas tran count_bit8 find v(q8) at=60n
.meas tran count_bit9 find v(q9) at=60n
.meas tran count_bit10 find v(q10) at=60n
.meas tran count_bit11 find v(q11) at=60n
.meas tran count_bit12 find v(q12) at=60n
.meas tran count_bit13 find v(q13) at=60n
.meas tran count param='(1*count_bit0+2*count_bit1+4*count_bit2+8*count_bit3+16*count_bit4+32*count_bit5+64*count_bit6+128*count_bit7+256*count_bit8+512*count_bit9+1024*count_bit10+2048*count_bit11+4096*count_bit12+8192*count_bit13)/vdd'
.meas tran cleared_bit0 find v(q0) at=70n
.meas tran cleared_bit1 find v(q1) at=70n
.meas tran cleared_bit2 find v(q2) at=70n
.meas tran cleared_bit3 find v(q3) at=70n
.meas tran cleared_bit4 find v(q4) at=70n
.meas tran cleared_bit5 find v(q5) at=70n
.meas tran cleared_bit6 find v(q6) at=70n
.meas tran cleared_bit7 find v(q7) at=70n
.meas tran cleared_bit8 find v(q8) at=70n
.meas tran cleared_bit9 find v(q9) at=70n
.meas tran cleared_bit10 find v(q10) at=70n
.meas tran cleared_bit11 find v(q11) at=70n
.meas tran cleared_bit12 find v(q12) at=70n
.meas tran cleared_bit13 find v(q13) at=70n
.meas tran cleared param='(1*cleared_bit0+2*cleared_bit1+4*cleared_bit2+8*cleared_bit3+16*cleared_bit4+32*cleared_bit5+64*cleared_bit6+128*cleared_bit7+256*cleared_bit8+512*cleared_bit9+1024*cleared_bit10+2048*cleared_bit11+4096*cleared_bit12+8192*cleared_bit13)/vdd'
.meas tran supply avg i(vdd) from=10n to=50.0n
.meas tran power param='-supply*vdd'
.meas tran supply_idle avg i(vdd) from=60n to=62n
.meas tran power_idle param='-supply_idle*vdd'
.end
