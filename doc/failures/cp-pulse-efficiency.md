# Pump current in pulses into the real filter

With the real pfd and the pump driving the loop filter itself, the extra width of UP or DN delivers 0.66 of the DC current at code 39 and 0.57 at code 63 at tt_1v20_25c, 0.58 to 0.60 at code 63 at ss_1v14_125c and 0.50 to 0.56 at ff_1v26_m40c, so code 63 gives 374 uA at tt, 298 uA at ss and 427 uA at ff in pulses, short of the 560 uA that the trim needs at the lowest oscillator gain (benches/cp_efficiency.sp, since folded into benches/cp_pulse_gain.sp, schematic). The figures were the same before the dummy buffer and the replica amplifier were rebuilt (371 and 345 uA at code 63 at tt). With VCP held on 1 nF the same pulses deliver the DC current (benches/cp_charge.sp), so the loss comes from the filter. VCP rises by tens of millivolts through C1 during a pulse, and because the steering pairs work in triode, the common node of each pair that is on follows it. The charge that moves that node, about 160 fF a side at code 39 and more at higher codes because the DAC drains sit behind the closed bit switches, is returned to the dummy when the pair switches back and never reaches the filter. A copy of the pump with the bit-switch gates held at cascode levels by ideal sources (0.30 and 0.90 V, diagnostic only) hid the DAC drains and raised the ratio at code 63 to 0.76 and 0.77 at tt (460 and 469 uA), while the match at code 63 still held within 0.61% from 0.3 to 0.9 V at tt. Not mended here: cascode-level bit-switch drive from a biased rail, a larger DAC unit (about 1.9 times at ss_1v14_125c with the present ratio, about 1.4 times with cascoded bit switches) or a larger C1 would each close part of the gap, and each changes the pump's compliance, power or the filter.
