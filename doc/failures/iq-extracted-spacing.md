# I/Q spacing of the extracted iqdiv outside 88.5 to 91.5 degrees

Bench iqdiv (`signoff sim -j 4 build/cfg/iqdiv_dev.toml iqdiv`, extracted iqdiv of 00:02, no mismatch) printed the worst of the four output spacings as 91.53 and 91.18 degrees at tt_1v20_25c (-40 and 125 C), 88.08 and 88.44 degrees at ss_1v14_125c and 91.28 and 90.98 degrees at ff_1v26_m40c, so row iqdiv_spacing is missed at three of the six points. The schematic gives 89.98 and 90.09 degrees at tt (-40 and 125 C, 12 ns settle). In every extracted case CK0_P to CK90_P stays within 0.4 degree of 90 while the spacings through the N outputs open up (89.18 and 91.53 degrees into and out of CK90_N at tt and -40 C), so a figure taken from CK0_P and CK90_P alone hides the error. The extracted divider at ss_1v14_125c also divides cleanly only after about 6 ns, and at -40 C its spacing and duty were still drifting by about 0.01 degree and 0.1% per ns at 18 ns. The cause lies in the drawn block (P and N buffer chains and the divider's swing at ss with the drawn wiring) and the fix is open with the layout.
