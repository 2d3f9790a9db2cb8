# Charge pump pulsed charge and loop oscillation

Around the behavioural oscillator the first pump never settled: the edge error swung by about 600 ps and VTUNE between 0.37 and 0.84 V, while an ideal pump locked. Driven by the real pfd with VCP held at 0.6 V, the pump put 54 fC into VCP for a 155 ps lead of REFCK instead of 63 fC. The up current reached VCP only about 240 ps after UP rose, against 120 ps for DN, because the up latch's set input rose through the series PMOS pull-up of a NOR while its reset input rose through a NAND. The up inputs are now an AND and an OR gate, so both up edges rise through an inverter stage, and the charge for the same case became 65 fC. The dummy node also moved by 76 to 100 mV on its 0.5 pF whenever one pair was on alone, and the later pair's common node then recharged from VCP, so the dummy capacitor is now 2 pF. In the loop, VCP swings by hundreds of mV through the filter's zero resistor, and the replica amplifier took it straight on its input, so it now sees VCP through a 25 ns low pass. With these changes benches/cp_loop.sp still showed a sustained oscillation, at about 130 ps with VTUNE between 0.53 and 0.71 V and a period of about 55 reference cycles (about 3.6 MHz). The replica loop, with a bandwidth of about 3 MHz (1 uA pair, 1 pF Miller), sat close to the loop's own crossover and modulated the up current as VTUNE moved. The low pass in front of the replica amplifier was then lengthened to about 1 us (250 kohm and 4 pF), so the replica follows only the settled control voltage, and the same bench settles from a 193 ps start to a deviation of 3.1 ps and an offset of 5.1 ps over the last 20 of 100 cycles, with VTUNE between 0.51 and 0.62 V (tt_1v20_25c, schematic pump, behavioural oscillator of band 49). benches/cp_charge.sp measures the pulsed charge.
