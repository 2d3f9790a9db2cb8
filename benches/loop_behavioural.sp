loop with behavioural pfd, pump and oscillator around the kit filter
.include header.spice
.include cells.spice
.param icp=390u kv=200e6 fref=200e6 nratio=32 vlock=0.6 step=200p
.param tref={1/fref}

* reference, first edge late by the phase step
vref ref 0 pulse(0 {vdd} {tref/2+step} 30p 30p {tref/2-30p} {tref})

* pfd
aref [ref fdiv] [dref dfdiv] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
ahigh high_d one
.model one d_pullup
aup one_d dref nset nrst up upb dff
adn one_d dfdiv nset nrst dn dnb dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
abuf high_d one_d buf
.model buf d_buffer(rise_delay=1e-12 fall_delay=1e-12)
aset low_d nset buf
alow low_d zero
.model zero d_pulldown
aand [up dn] both and2
.model and2 d_and(rise_delay=0.4e-9 fall_delay=1e-12)
arst both nrst buf
aout [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump into the kit filter
bpump 0 vcp i={icp*(v(vup)-v(vdn))}
xlpf vcp vtune 0 lpf

* oscillator phase in feedback cycles, started at the lock voltage
bfreq 0 theta i={(fref + kv*(v(vtune)-vlock)/nratio)}
ctheta theta 0 1
.ic v(theta)=-0.25 v(vcp)={vlock} v(vtune)={vlock} v(xlpf.nz)={vlock}
bdiv fdiv 0 v={vdd/2*(1+tanh(20*sin(2*pi*v(theta)-pi/2)))}

.options method=trap reltol=1e-4
.control
tran 5p 600n
wrdata loop_behavioural.txt v(ref) v(fdiv) v(vtune) v(theta)
.endc
.end
