.subckt refbuf REF REFCK LCLK VDD VSS
* reference input
xinput refbar REF VDD VSS sg13g2_inv_1  $ small pin load on the 50 ohm line
xrefck REFCK refbar VDD VSS sg13g2_inv_2  $ sharp edge into two inv_1 pins and 5 fF of wire

* logic clock, reference over two
xclock refclock refbar VDD VSS sg13g2_inv_1  $ keeps the flip-flop clock pin off REFCK
xhigh high VDD VSS sg13g2_tiehi  $ reset pin of the divider
xhalf half halfbar refclock halfbar high VDD VSS sg13g2_dfrbp_1  $ smallest kit flop with reset
xlclk LCLK half VDD VSS sg13g2_buf_2  $ one clock pin and 30 fF of wire
.ends refbuf
