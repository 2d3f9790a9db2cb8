bias start-up from a supply ramp and enable toggling
.include header.spice
.include cells.spice
.options method=trap

vsup VDD 0 pwl(0 0 100n {vdd})
vlogic ENIN 0 pwl(0 0 100n {vdd} 2u {vdd} 2.02u 0 3u 0 3.02u {vdd})
xdrive EN ENIN VDD 0 sg13g2_buf_1
xbias EN IBCP IBCML IBVCO IBBUF VDD 0 bias

* measured mirrors
vdrain DRAIN 0 0.6
vmcp DRAIN DCP 0
vmcml DRAIN DCML 0
vmvco DRAIN DVCO 0
vmbuf DRAIN DBUF 0
xrcp DCP IBCP 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcml DCML IBCML 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrvco DVCO IBVCO 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrbuf DBUF IBBUF 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate loads of the receiving blocks
vtails TAILS 0 0.6
xlcp TAILS IBCP 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xlcml TAILS IBCML 0 0 sg13_lv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
xlvco TAILS IBVCO 0 0 sg13_lv_nmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xlbuf TAILS IBBUF 0 0 sg13_lv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

.control
tran 0.1n 4u
let icp = i(vmcp)*1e6
let icml = i(vmcml)*1e6
let ivco = i(vmvco)*1e6
let ibuf = i(vmbuf)*1e6
let isup = -i(vsup)*1e6
foreach t 0.15u 0.2u 0.3u 0.5u 1u 1.9u 2.1u 2.5u 2.9u 3.1u 3.2u 3.5u 3.9u
  meas tran cp find icp at=$t
  meas tran cml find icml at=$t
  meas tran vco find ivco at=$t
  meas tran buf find ibuf at=$t
  meas tran sup find isup at=$t
  echo "row $t $&cp $&cml $&vco $&buf $&sup"
end

* time to 99% of the final IBVCO
meas tran final find ivco at=1.9u
let low = final*0.99
let high = final*1.01
meas tran vcopeak max ivco from=100n to=1.9u
meas tran tramp when ivco=$&low rise=1
meas tran tenable when ivco=$&low rise=1 td=3.02u
echo "settle $&final $&vcopeak $&tramp $&tenable"
.endc
.end
