# Charge pump supply current with EN low

With EN low the pump drew 79 uA, of which only 40 uA is the ratio ladder. The pull-ups that held the reference gate and the up-source bias at VDD back-drove the amplifier input pairs, which conduct in reverse when their drains rise above their sources, into the diode loads to VSS. The reference gate pull-up was replaced by PMOS switches in series with the reference and copy branches, which sit inside the amplifier loop so their drop does not count, and the up-source bias is left to float because the parked steering and the disabled down sources leave it no path. The disabled pump now draws the ladder current alone (39.7 uA) and puts at most 0.7 nA into VCP between 0.25 and 0.95 V at typical. The testbench benches/cp_current.sp shows it.
