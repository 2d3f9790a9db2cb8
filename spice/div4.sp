.subckt div4 IN FDIV FDIVL VDD VSS

* two-bit johnson counter
xhigh reset_off VDD VSS sg13g2_tiehi  $ holds both resets off
xfirst first first_n IN second_n reset_off VDD VSS sg13g2_dfrbp_1  $ smallest kit flop, 800 MHz is slow for it
xsecond second second_n IN first reset_off VDD VSS sg13g2_dfrbp_1  $ as xfirst

* output buffers
xbuffer_pfd FDIV first VDD VSS sg13g2_buf_4  $ edge under 40 ps at the slow corner, like the reference
xbuffer_logic FDIVL first VDD VSS sg13g2_buf_1  $ one flop clock pin and 20 fF, edge not critical

.ends div4
