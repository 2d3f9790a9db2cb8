* first stage of the strobe path on one clock output: 40 fF of wire and the
* clock pins of four sg13g2_dfrbp_2, fed from their own supply VDDL
.subckt strobe_load CK VDDL VSS
cwire CK VSS 40f
xff0 q0 qn0 CK qn0 VDDL VDDL VSS sg13g2_dfrbp_2
xff1 q1 qn1 CK qn1 VDDL VDDL VSS sg13g2_dfrbp_2
xff2 q2 qn2 CK qn2 VDDL VDDL VSS sg13g2_dfrbp_2
xff3 q3 qn3 CK qn3 VDDL VDDL VSS sg13g2_dfrbp_2
.ends strobe_load
