# Forced VCP too soft to hold the C2 node's lag

While FRC is high, the pump forced VCP from taps of its 30 kohm reference ladder through transmission gates of about 1 kohm. Bench model's force fit (model/benches.py, force_dc, 10 uA drawn and fed, schematic) gave 9.5, 8.5 and 8.7 kohm at the middle, 3/8 and 5/8 taps at tt_1v20_25c, 11.1, 10.2 and 10.5 kohm at ss_1v14_125c and 8.0, 7.3 and 7.4 kohm at ff_1v26_m40c. C2 charges through R2 from VCP, so VCP stood about 36% of C2's lag off its tap with a time constant of about 0.37 us, and the logic waited 1.85 us at each of three tap changes. benches/cp_settle.sp, which steps FSEL through the middle, 3/8, 5/8 and the middle tap again with the loop filter and the varactor's load attached, gave these VTUNE errors from the new tap with that source (schematic, code 52):

| Step | Corner | after 16 cycles of 10 ns | after 64 cycles |
|---|---|---|---|
| VDD/2 to 3/8 | tt_1v20_25c | +39.9 mV of -150 mV | +13.1 mV |
| 3/8 to 5/8 | tt_1v20_25c | -81.6 mV of +300 mV | -26.5 mV |
| 5/8 to VDD/2 | tt_1v20_25c | +39.8 mV of -150 mV | +13.4 mV |
| VDD/2 to 3/8 | ss_1v14_125c | +42.6 mV of -142.5 mV | +17.2 mV |
| 3/8 to 5/8 | ss_1v14_125c | -86.6 mV of +285 mV | -34.7 mV |
| VDD/2 to 3/8 | ff_1v26_m40c | +36.7 mV of -157.5 mV | +9.4 mV |
| 3/8 to 5/8 | ff_1v26_m40c | -74.0 mV of +315 mV | -18.7 mV |

## Fix and attempts

The taps now come from a second ladder of eight rppd units, powered through a PMOS head and an NMOS foot only while FRC is high, with wider switches. The source resistances below are from the force fit in copies of spice/cp.sp (middle, 3/8 and 5/8 tap, kohm, schematic).

| Ladder unit and switches | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | ss_1v14_125c at -40 C |
|---|---|---|---|---|
| 500 ohm, n 8 um and p 16 um at each tap | 1.55, 1.23, 1.40 | 1.93, 1.46, 1.71 | 1.23, 1.06, 1.14 | not run |
| 500 ohm, n 16 um and p 32 um | 1.37, 1.09, 1.72 | 1.64, 1.26, 2.28 | 1.14, 0.96, 1.24 | not run |
| 360 ohm, switches sized for each tap, p 80 and 96 um | 0.84, 0.82, 0.76 | 0.97, 0.96, 0.87 | 0.72, 0.72, 0.67 | 1.38, 0.99, 0.90 |
| 300 ohm, p 48 um at the middle and 5/8 taps | 0.77, 0.75, 0.70 | 0.93, 0.89, 0.82 | 0.64, 0.64, 0.60 | 1.73, 0.95, 0.89 |
| 300 ohm, middle switch n 40 um and p 34 um, kept | 0.72, 0.75, 0.70 | 0.85, 0.89, 0.82 | 0.61, 0.64, 0.60 | 1.24, 0.95, 0.89 |

At the 5/8 tap the NMOS half has little gate drive and the PMOS half, its body at VDD, carries the tap, so a wider PMOS helped there and a wider NMOS did not. The 360 ohm set put about 120 fF more on VCP than the pump had before (an AC run of the idle pump at 10 MHz, tt_1v20_25c), and the kept set puts about 65 fF more: 159 to 184 fF against 93 to 117 fF from 0.3 to 0.9 V. With C1 raised by 80 fF the model's bandwidth falls by under 1% and its peaking rises by under 0.1 dB (model, the parameter sets of tests/cases at the three corners).

With the head off, the first gated ladder (360 ohm units) floated to ground at ff and 125 C, and its switches then leaked up to 167 nA out of VCP at 1.14 V (benches/cp_leak.sp, schematic). A 20 kohm rppd from the ladder's middle to the reference ladder's middle tap now holds the idle ladder at VDD/2, so each off switch has 0.3 V or more of reverse gate drive, and that case fell to 22 nA, and to 12 nA with the kept switches. At ss_1v14_125c the kept switches' PMOS drain junctions still leak about 3 nA each at the middle and 5/8 taps, so the pump in lock takes up to 9.6 nA from VCP against 3.6 nA before, about 0.12 ps of static offset at 400 uA. The head's and foot's 20 ohm first put the 3/8 and 5/8 taps 1.7 to 2.4 mV off (their difference 1.5% short, which the gain measurement would have read as gain), so the end units are 20 ohm short of the others, which leaves every tap within 1.3 mV at the three corners and both crossings.

With the kept ladder, benches/cp_settle.sp gives VTUNE within +3.5, -7.6 and +3.7 mV of the new tap after 16 cycles and +0.1, -1.2 and +0.5 mV after 64 at tt_1v20_25c, and within 8.9 and 2.3 mV at ss_1v14_125c (schematic), about a twentieth of C2's lag at 16 cycles. The ladder draws about 0.5 mA while FRC is high.

With 24 um NMOS and 48 um PMOS halves at the middle tap, the release of FRC put +11.5 and +9.7 mV on VCP at tt and ss (a copy of benches/cp_settle.sp with FRC falling at 20 ns, schematic), because the PMOS gate's rise outweighed the NMOS gate's fall, against +1.2 mV with the earlier switches. 36 um each gave +2.1 mV and 48 and 32 um -5.0 mV at tt; 40 um NMOS and 34 um PMOS, kept, give -0.5, -0.6 and -0.4 mV at tt, ss and ff. The logic releases FRC from the middle tap only.
