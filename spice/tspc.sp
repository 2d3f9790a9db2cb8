.subckt tspc CP CN OUT VDD VSS

* self-biased input inverters
xcin_p CP gate_p cap_cmim w=8u l=8u  $ 96 fF, several times the inverter gate so little swing is lost
xrin_p gate_p amp_p VSS rppd w=0.5u l=60u  $ 30 kohm feedback holds the gate at the trip point
xnin_p amp_p gate_p VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ gain above 2 at 1.6 GHz in the slow cold corner
xpin_p amp_p gate_p VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ twice the nmos for a mid-rail trip point
xcin_n CN gate_n cap_cmim w=8u l=8u  $ matches the CP side so div2 sees equal loads
xrin_n gate_n amp_n VSS rppd w=0.5u l=60u  $ pair of xrin_p
xnin_n amp_n gate_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ pair of xnin_p
xpin_n amp_n gate_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ pair of xpin_p
xclock clock amp_p VDD VSS sg13g2_inv_1  $ squares the edge for the four clock gates

* tspc flip-flop, data from its own inverted output
xp1 stack1 data VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two pmos in series, sized 2x the nmos
xp2 first clock stack1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xp1
xn3 first data VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ near minimum, only loads the feedback
xp4 second clock VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ precharge within half a 1.6 GHz cycle
xn5 second first stack2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two nmos in series, 2x for the stack
xn6 stack2 clock VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xn5
xp7 data second VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drives the feedback and the buffer
xn8 data clock stack3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two nmos in series, 2x for the stack
xn9 stack3 second VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ as xn8

* output buffer
xbuffer OUT data VDD VSS sg13g2_inv_2  $ four flop clock pins and 30 fF of wire

.ends tspc
