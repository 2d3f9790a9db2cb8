.subckt pfd REFCK FDIV UP UPB DN DNB VDD VSS
* input inverter pairs
xrefin refbar REFCK VDD VSS sg13g2_inv_1  $ same cell on both inputs for equal clock-to-q
xrefclk refclock refbar VDD VSS sg13g2_inv_1  $ second stage restores the rising edge
xdivin divbar FDIV VDD VSS sg13g2_inv_1  $ same cell on both inputs for equal clock-to-q
xdivclk divclock divbar VDD VSS sg13g2_inv_1  $ second stage restores the rising edge

* ties
xhigh high VDD VSS sg13g2_tiehi  $ one tie for d and the pass gates
xlow low VDD VSS sg13g2_tielo  $ pass gate pmos only

* state flip-flops
xupff upq upqbar refclock high resetbar VDD VSS sg13g2_dfrbp_1  $ smallest kit flop with reset
xdnff dnq dnqbar divclock high resetbar VDD VSS sg13g2_dfrbp_1  $ smallest kit flop with reset

* reset through delay
xboth bothbar upq dnq VDD VSS sg13g2_nand2_1  $ equal load on both q pins
xdelay1 delay1 bothbar VDD VSS sg13g2_inv_1  $ two stages hold reset 60 to 110 ps past the first q fall
xdelay2 resetbar delay1 VDD VSS sg13g2_inv_2  $ drives both reset pins. An inv_1 here left ngspice no operating point at ss and -40 C.

* up outputs
* the true output goes through a pass gate in place of a second inverter, so up and upb
* switch within a few ps of each other at every corner
xupbar1 upmid upqbar VDD VSS sg13g2_inv_1  $ fanout of one
xupbar2 UPB upmid VDD VSS sg13g2_inv_1  $ about 10 fF of switch gate
xuppassn uppass high upqbar VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  $ matches the inv_1 delay
xuppassp uppass low upqbar VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  $ matches the inv_1 delay
xup UP uppass VDD VSS sg13g2_inv_1  $ about 10 fF of switch gate

* down outputs
xdnbar1 dnmid dnqbar VDD VSS sg13g2_inv_1  $ fanout of one
xdnbar2 DNB dnmid VDD VSS sg13g2_inv_1  $ about 10 fF of switch gate
xdnpassn dnpass high dnqbar VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  $ matches the inv_1 delay
xdnpassp dnpass low dnqbar VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  $ matches the inv_1 delay
xdn DN dnpass VDD VSS sg13g2_inv_1  $ about 10 fF of switch gate
.ends pfd
