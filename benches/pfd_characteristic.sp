pfd average up minus down width against the refck to fdiv offset
.include header.spice
.include cells.spice

.param period=5n edge=30p offset=0

vdd vdd 0 {vdd}
vss vss 0 0

* 200 MHz inputs through 50 ohm, fdiv late by offset
vref refsource 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref refsource refck 50
vdiv divsource 0 pulse(0 {vdd} {1n+offset} {edge} {edge} {period/2-edge} {period})
rdiv divsource fdiv 50

xpfd refck fdiv up upb dn dnb vdd vss pfd

* pump switch gates
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f

.options method=trap

.control
echo "offset_ps net_width_ps up_width_ps dn_width_ps"
foreach offset -1000 -500 -200 -100 -50 -20 -10 -5 0 5 10 20 50 100 200 500 1000
  alterparam offset = {$offset*1e-12}
  reset
  tran 5p 20n
  meas tran up_area integ v(up) from=10n to=20n
  meas tran dn_area integ v(dn) from=10n to=20n
  let supply = v(vdd)[0]
  let up_width = 1e12*up_area/(2*supply)
  let dn_width = 1e12*dn_area/(2*supply)
  let net_width = up_width - dn_width
  echo "width $offset $&net_width $&up_width $&dn_width"
  destroy all
end
.endc
.end
