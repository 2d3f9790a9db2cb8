.subckt fcount IN GATE CLR Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS
xhigh high VDD VSS sg13g2_tiehi  $ reset pins of the synchroniser

* gate synchroniser
xsync1 sync1 sync1bar IN GATE high VDD VSS sg13g2_dfrbp_1  $ first stage takes the asynchronous gate
xsync2 sync2 sync2bar IN sync1 high VDD VSS sg13g2_dfrbp_1  $ second stage resolves metastability

* glitch-free clock gate
xgate count0 IN sync2 VDD VSS sg13g2_lgcp_1  $ latch holds the enable while IN is high

* clear
xclear clearbar CLR VDD VSS sg13g2_inv_2  $ fourteen reset pins

* ripple counter
xbit0 Q0 q0bar count0 q0bar clearbar VDD VSS sg13g2_dfrbp_1  $ smallest kit flop with reset, toggles at 400 MHz
xbit1 Q1 q1bar q0bar q1bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit2 Q2 q2bar q1bar q2bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit3 Q3 q3bar q2bar q3bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit4 Q4 q4bar q3bar q4bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit5 Q5 q5bar q4bar q5bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit6 Q6 q6bar q5bar q6bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit7 Q7 q7bar q6bar q7bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit8 Q8 q8bar q7bar q8bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit9 Q9 q9bar q8bar q9bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit10 Q10 q10bar q9bar q10bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit11 Q11 q11bar q10bar q11bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit12 Q12 q12bar q11bar q12bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
xbit13 Q13 q13bar q12bar q13bar clearbar VDD VSS sg13g2_dfrbp_1  $ same cell as bit 0
.ends fcount
