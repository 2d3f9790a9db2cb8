# tspc lost its clock at the slow corner in the cold

The first tspc input stage used self-biased inverters of 0.5 um NMOS and 1 um PMOS to save static current. The chain bench benches/div2_chain.sp divided correctly at typical, at ss_1v14_125c and at ff_1v26_m40c, but at the slow corner with 1.14 V and -40 C FDIV never toggled. div2 still delivered 0.4 V per side, and the gate of the input inverter swung 0.39 to 0.79 V, but the inverter output only moved between 0.44 and 0.74 V. The following kit inverter then stayed between 0.07 and 0.47 V and never clocked the flip-flop. With high thresholds at 1.14 V the small inverter sits near weak inversion at its trip point, and its gain at 1.6 GHz falls below 1. The input inverters were enlarged to 2 um and 4 um, which gives a rail-to-rail clock at that corner. The cost is static current, and the tspc power at typical rose from 113 uW to 178 uW.
