# Ratio at the slow corner missed with the drawn divider

With the extracted iqdiv in the whole transistor deck, bench loop at ss_1v14_125c gave a ratio of 31.98999 against the lower limit of 31.99 (bench loop through signoff sim at ss_1v14_125c, band 2). The edge error jumped by 8.7 ps between the first and second counted cycles and the loop was still recovering from that step over the ten cycles. The first FDIV edge left the divider chain 69.0 ps after a tank edge, every later one 60.4 ps after it. The deck started the CML latches from an .ic on their outputs, which also set the tspc's 96 fF input capacitors off their running charge, and with the drawn divider's smaller swing at the slow corner the chain's delay took about 8 ns to settle through the tspc's 30 kohm self-bias. The latches are now started by a 5 fC kick from the balanced operating point, which leaves the coupling capacitors at their running charge. The first FDIV edge is now 3.2 ps late (63.6 against 60.4 ps), the jump is 3.1 ps, and the ratio at ss is 31.99281 (transistor run alone, on the same fit and offset; 31.99828 at tt and 31.99606 at ff).
