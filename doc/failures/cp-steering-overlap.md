# Charge pump steering edges

In the first version each steering switch was driven by a single NAND or NOR gate, so at every edge both switches of a pair were partly off around the crossing. The common source nodes of the up and down pairs then moved by 0.13 to 0.19 V and were recharged from VCP when the output switch closed. With coincident UP and DN pulses of 0.4 ns at 200 MHz the net charge was -7.4 fC per cycle at code 39. The gates are now cross-coupled latches (NOR for the PMOS pair, NAND for the NMOS pair), so the PMOS pair only overlaps low and the NMOS pair only overlaps high. The NMOS steering width was then trimmed against the net charge, which is now -0.9 fC per cycle over the first ten cycles after release at typical. The ripple on VCP is still about 35 mV peak to peak, because the up pair switches 20 to 60 ps later than the down pair. The testbench benches/cp_pulse.sp shows it.

That was the state when this note was written. The amplifiers and the dummy buffer were rebuilt afterwards, and benches/cp_pulse.sp now reads +6.06 fC a cycle over the first ten cycles at tt (schematic), where VCP carries the filter ripple during the pulse (datasheet, "Charge pump and its trim").
