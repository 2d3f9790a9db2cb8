# Charge pump reference amplifier out of range

The first reference drove a wide PMOS (two pump units, 12 um by 0.5 um) from a PMOS-input amplifier whose inputs sit at VDD/8. That PMOS needed its gate near 0.67 V, which is the top of the amplifier's output range, because the input pair's sources sit only about 0.55 V above VDD/8. The amplifier saturated, the reference node settled at 0.24 V instead of 0.15 V and the pump delivered 590 uA at code 39 instead of about 390 uA. The reference PMOS was made 4 um by 1 um, so its gate sits near 0.5 V, well inside the range and close to the load diode voltage of the amplifier, which also removes most of its systematic offset. The reference node now reads 0.152 V and code 39 gives 407 uA at typical. The testbench benches/cp_current.sp shows it.
