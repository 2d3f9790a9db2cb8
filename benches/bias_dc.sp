bias output currents over supply and temperature
.include header.spice
.include cells.spice
.options method=trap

vsup VDD 0 {vdd}
ven EN 0 {vdd}
xbias EN IBCP IBCML IBVCO IBBUF VDD 0 bias

* receiving mirrors, drains held at 0.6 V
vdrain DRAIN 0 0.6
vmcp DRAIN DCP 0
vmcml DRAIN DCML 0
vmvco DRAIN DVCO 0
vmbuf DRAIN DBUF 0
xrcp DCP IBCP 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcml DCML IBCML 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrvco DVCO IBVCO 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbuf DBUF IBBUF 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
foreach t -40 25 125
  set temp=$t
  foreach v 1.14 1.20 1.26
    alter vsup dc=$v
    alter ven dc=$v
    op
    let icp = i(vmcp)*1e6
    let icml = i(vmcml)*1e6
    let ivco = i(vmvco)*1e6
    let ibuf = i(vmbuf)*1e6
    let pbias = -i(vsup)*$v*1e3
    echo "row $t $v $&icp $&icml $&ivco $&ibuf $&pbias"
  end
end
.endc
.end
