# Pump offset at the ends of the control range

At ss, 1.14 V and -40 C on the band chosen at 125 C the loop locked at VTUNE 0.37 V with a static offset of -25.3 ps, and DN was 29 to 47 ps wider than UP, although the pump's DC currents match within 0.61% over VCP 0.3 to 0.9 V. The pulse bench of bench model's fit (the pump_pulse deck of model/benches.py with the filter started at the given VCP and FDIV sliding through +/-25 ps in 10 ps steps, code 52, 54 and 55 at tt, ss and ff, schematic) showed the same offset and a drift of it along VCP:

| VCP | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c | ss_1v14_125c at -40 C |
|---|---|---|---|---|
| 0.35 V | -30.9 ps | -39.4 ps | -29.5 ps | -32.8 ps (0.37 V) |
| VDD/2 | -16.7 ps | -19.9 ps | -20.2 ps | |
| 0.85 V | -56.8 ps | -96.7 ps | -44.6 ps | -65.4 ps |

## Cause

The up pair switched one gate later than the down pair on both edges, because its set and reset inputs came through an AND and an OR gate where the down pair had a NAND and a NOR. Its latch also released the output side through the NOR's series PMOS, which drove the 32 um switch gate about twice as slowly as the NAND's series NMOS drove the 13 um down switch, so the up pair's make-before-break overlap was 190 ps at tt against 95 ps for the down pair.

A switch conducts only once its gate passes its source plus a threshold. The up switch's source follows VCP, so at 0.35 V it turns on only near the bottom of the gate swing and at 0.85 V near its middle, and the down switch at 0.85 V works as a cascode whose source sits 0.45 V from its gate's high level. The two sides of a pair hand the current over at the mean of their two crossings, which does not depend on those thresholds only when both gates of the pair have equal edges and both sides are fully on for a while between them. With the slow, unequal latch edges the up pulse grew longer with VCP and the down pulse shorter.

## Attempts

Each row gives the pulse bench's offset at 0.35 V, VDD/2 and 0.85 V (same runs as above).

| Change | tt_1v20_25c | ss_1v14_125c | ff_1v26_m40c |
|---|---|---|---|
| up set and reset from NOR(UPB) and NAND(UP), kit latches | +0.9, +7.0, -25.8 | +2.0, +12.1, -48.7 | -3.7, -1.2, -21.3 |
| custom latches with equal overlaps, stronger up inputs | -22.2, -16.7, -33.9 | -27.3, -20.1, -52.7 | -18.5, -16.0, -26.8 |
| the same with 32 um down switches | +101, +1.1, -7.2 | not run | not run |
| latch and pre-gates scaled three times | -82.9 at 0.85 V | not run | not run |
| latch through an inverter driver, first sizes | -73.9 at 0.85 V (+/-150 ps sweep) | not run | not run |
| matched mean crossings, four-inverter reset | -2.9, +0.7, -9.2 | -3.0, +1.5, -14.3 | +1.9, +0.9, -4.4 |
| the same with the two-stage reset | -0.1, +2.7, -5.4 | -0.1, +3.8, -11.2 | +5.6, +3.5, -0.8 |

The second row left UP, UPB, DN and DNB loaded with 4.4, 6.6, 1.9 and 1.9 um of gate, so the pfd's outputs themselves were skewed. Larger latches loaded the pfd's inv_1 outputs further and their edges did not become faster than about 35 ps at tt.

## Fix

Each pair now has a set and a reset gate fed straight from the pfd (NAND of UP and NOR of UPB for the up pair, NOR of DNB and NAND of DN for the down pair), each input pin carrying 6 um of gate. A cross-coupled latch (NAND for the up pair, NOR for the down pair) drives each switch gate through an inverter, so both gates of a pair have edges of about 40 ps at tt and the pair overlaps for about 60 ps. The set gates' widths were trimmed in a gate-level copy of the steering with the pfd until the mean crossings of up and down agreed within 1 ps at tt and within 5 ps at ss and ff. The pfd's reset delay fell from four inverters to two. With the replica amplifier's crossing mend and the gated force ladder added, the pulse bench gives +0.9, +4.0 and -5.0 ps at tt, +0.7, +4.4 and -9.4 ps at ss, +4.1, +4.4 and -0.4 ps at ff, and +0.8 ps at 0.37 V and -2.8 ps at 0.85 V at ss and -40 C. Bench model prints the larger magnitude of the two ends as model.offset_drift_ps (row static_offset_drift): 4.96, 9.46 and 4.11 ps at tt, ss and ff (``signoff sim``, schematic blocks, code 52, 53 and 55). Bench loop's settling run at ss_1v14_125c settles to a static offset of 10.15 ps, against 12.38 ps before (``signoff sim``, schematic pfd, cp, lpf, bias and refbuf around the fitted oscillator).
