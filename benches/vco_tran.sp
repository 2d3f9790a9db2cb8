vco start-up and steady state at one band code and tuning voltage
.include header.spice
.include cells.spice
.param code=47 vtune=0.6 tstop=8n
.options method=trap

vdd vdd 0 {vdd}
vcp vcp 0 {vtune}
ven en 0 {vdd}

* band code
.param b6={floor(code/64)-2*floor(code/128)} b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vb6 band6 0 {b6*vdd}
vb5 band5 0 {b5*vdd}
vb4 band4 0 {b4*vdd}
vb3 band3 0 {b3*vdd}
vb2 band2 0 {b2*vdd}
vb1 band1 0 {b1*vdd}
vb0 band0 0 {b0*vdd}

* bias block on its own supply, so that idd is the oscillator's alone
vbias vbias 0 {vdd}
xbias en ibcp ibcml ibvco ibbuf vbias 0 bias
cw_ibvco ibvco 0 20f

xlpf vcp vtune 0 lpf
xcoil tp tn vdd 0 coil
xvco tp tn vtune band6 band5 band4 band3 band2 band1 band0 en ibvco vdd 0 vco

* clock input of the divider, 30 fF a side plus 10 fF of wire
cload_p tp 0 40f
cload_n tn 0 40f

* kick
ikick 0 tp pulse(0 200u 50p 10p 10p 40p 1)

.tran 3p {tstop} 0 3p
.control
op
run
let vd = v(tp) - v(tn)
let vbc1 = v(xvco.b1) - v(tp)
let tfrom = tran1.time[length(time) - 1] - 3n
meas tran ta when vd=0 rise=1 td=$&tfrom
meas tran tb when vd=0 rise=16 td=$&tfrom
let freq = 15 / (tb - ta)
meas tran amp max vd from=$&tfrom
meas tran vbc max vbc1 from=$&tfrom
meas tran vemin min v(xvco.e) from=$&tfrom
meas tran veavg avg v(xvco.e) from=$&tfrom
meas tran vb avg v(xvco.vb) from=$&tfrom
meas tran idd avg i(vdd) from=$&tfrom
let settled = 0.9 * amp
meas tran tstart when vd=$&settled rise=1
print freq amp vbc vemin veavg vb idd tstart
wrdata vco_tran.txt vd
.endc
.end
