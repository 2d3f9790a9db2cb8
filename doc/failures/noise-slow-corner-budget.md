# Jitter over its budget at the slow corner

The jitter estimate stays well inside the specification's 2 ps at every corner, but at ss_1v14_125c it is 0.81 ps at both outputs against the plan's budget of 0.5 ps (bench model's script run at that corner with the redesigned oscillator: band 3 and 221.8 uA for 200 MHz, band 27 and 246.4 uA for 193.75 MHz, schematic blocks, model estimate). The pump gives 767 fs of it. Its noise with both currents on is about 5.4e-21 A^2/Hz up to 10 MHz, from the replica devices (xmrepup, xmrepdn) at low offsets and the reference amplifier's pair and loads (xmainp, xmainm, xmaloadp, xmaloadm) near the loop bandwidth, and the 588 ps overlap passes that slow noise with a duty of 0.118 squared while the trimmed current is the lowest of the three corners. The oscillator gives 229 to 253 fs, 5 dB more phase noise at 1 MHz than at tt (-101.6 against -106.8 dBc/Hz free running), because the base-bias node vb pushes the frequency by 201 MHz/V there (a 10 uA change of the current into vb moved it by 112 mV and the frequency by 22.6 MHz, the emitter node following vb) and carries the thermal noise of the replica mirror (xpsrc, xpref, xmref) over its 0.5 pF up to about 20 MHz. Nothing was changed in the noise model. The remedies lie in the pump (less noise in the reference amplifier's band or a shorter overlap), in the trim (a higher pump current, which the bandwidth row also asks for) and in the oscillator (more capacitance on vb or more tail headroom at ss).
