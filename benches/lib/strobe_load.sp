* first stage of the strobe path on one clock output: 40 fF of wire and the
* clock pins of four sg13g2_dfrbp_2, fed from their own supply VDDL
* the four flip-flops are alike and share every net, so they are one instance
* with m=4, which loads the clock exactly as four do at a quarter of the cost
.subckt strobe_load CK VDDL VSS
cwire CK VSS 40f
xff q qn CK qn VDDL VDDL VSS sg13g2_dfrbp_2 m=4
.ends strobe_load
