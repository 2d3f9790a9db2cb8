cp supply current of the disabled pump as the logic holds it, en low, frc high and fsel 00
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* each pump has a supply of its own, so that its pin current can be read
vdd35 vdd35 0 {vdd}
vdd63 vdd63 0 {vdd}

* ibcp reference
* the 20 uA into the diode belongs to the bias block and is not counted; only the current that a
* pump itself draws at its IBCP pin is added to its VDD pin
ibcp vdd ibcp 20u
xmibcp ibcp ibcp vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vibcp35 ibcp ibcp35 0
vibcp63 ibcp ibcp63 0

* static controls
xfrc frc vdd vss sg13g2_tiehi
xfsel1 fsel1 vdd vss sg13g2_tielo
xfsel0 fsel0 vdd vss sg13g2_tielo
xen en vdd vss sg13g2_tielo
xhigh high vdd vss sg13g2_tiehi
xlow low vdd vss sg13g2_tielo

* up and down idle through kit inverters
xup up high vdd vss sg13g2_inv_1
xupb upb low vdd vss sg13g2_inv_1
xdn dn high vdd vss sg13g2_inv_1
xdnb dnb low vdd vss sg13g2_inv_1

* code 35, which the logic holds after reset, and code 63, which closes every bit switch
xcp35 up upb dn dnb vcp high low low low high high frc fsel1 fsel0 en ibcp35 vdd35 vss cp
xcp63 up upb dn dnb vcp high high high high high high frc fsel1 fsel0 en ibcp63 vdd63 vss cp

* vcp at 0.3 V, vdd/2 and 0.9 V as the selector steps through 1, 2 and 3
vselect select 0 1
bvcp vcp 0 v = v(select) < 1.5 ? 0.3 : v(select) < 2.5 ? {vdd/2} : 0.9


.control
set noaskquit
dc vselect 1 3 1
let vcpnow = v(vcp)
let supply35 = 1e6 * (i(vibcp35) - i(vdd35))
let supply63 = 1e6 * (i(vibcp63) - i(vdd63))
foreach point 0 1 2
  if $point = 0
    set place = low
  end
  if $point = 1
    set place = mid
  end
  if $point = 2
    set place = high
  end
  let vcppoint = vcpnow[$point]
  let first = supply35[$point]
  let second = supply63[$point]
  echo "supply 35 $place $&vcppoint $&first"
  echo "supply 63 $place $&vcppoint $&second"
end
quit
.endc
.end
