Charge pump
===========

The pump (spice/cp.sp) is a current-steering design with a 6-bit current DAC
of nominally 8.8 uA units. The down sources are mirrored from a reference of
VDD/8 across two units of the rppd ratio ladder, so the pump current follows
VDD over a resistor of the filter's kind. The up sources are set by a replica
branch of two up and two down units, whose amplifier holds the replica node at
VCP. The amplifier sees VCP through a low pass of about 1 us (250 kohm and
4 pF), so it follows the settled control voltage and not the ripple of each
pulse. While UP or DN is low, its current is steered into a dummy node of 8 pF,
which a buffer holds at VCP. Each side of both steering pairs reaches VCP or
the dummy through an output cascode of its own, so that the pairs' common
nodes and the DAC's drains stay put while a pulse steps VCP (section "Output
cascodes and charge in pulses").

Each steering pair is driven by a set gate and a reset gate fed straight from
the pfd, a cross-coupled latch (NAND for the up pair, NOR for the down pair)
and one inverter for each switch gate. Both switches of a pair are therefore
on together for about 60 ps at every edge, the common source nodes never
float, and both gates of a pair have edges of about 40 ps. A pair hands its
current over at the mean of its two gate crossings, which does not depend on
the switch threshold at that VCP, and the set gates are sized so that the up
and down pairs reach those means together. Every pfd output carries 6 um of
gate, so UP, UPB, DN and DNB leave the pfd alike.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - UP, UPB, DN, DNB
     - complementary pfd outputs
   * - VCP
     - pump output into the loop filter
   * - ICP[5:0]
     - current code, about 8.2 uA a step at VDD/2 at tt_1v20_25c
   * - FRC, FSEL[1:0]
     - force VCP to a tap of the force ladder and park both currents in the
       dummy branch
   * - EN
     - enable; with EN low the pump draws under 0.7 uA whatever FRC is
       (section "Disabled state")
   * - IBCP
     - 20 uA bias from the constant-gm block
   * - VDD, VSS
     - supply

While FRC is asserted, a second ladder of eight rppd units of about 300 ohm
is powered through a PMOS head and an NMOS foot, and VCP is connected to its
tap at 3/8 VDD for FSEL 01, 5/8 VDD for FSEL 10 and VDD/2 otherwise. With its
switch, each tap was a source of 0.6 to 0.9 kohm at the three corners, so VCP
stays within about a tenth of the lag of C2 behind R2 from the first cycle
after a tap change. The switches are now half as wide, to take load off VCP,
which puts the taps near 0.9 to 1.2 kohm against R2's 20 kohm; with them VCP
holds each tap within 0.73 mV (benches/cp_force.sp at tt_1v20_25c, schematic,
at the output cascodes' first version). The ladder draws about 0.5 mA while FRC and
EN are both high and nothing in lock, when a 20 kohm resistor to the ratio
ladder holds it at VDD/2, so every off switch has at least 0.3 V of reverse
gate drive. The pump is released together with FRC, which the logic holds
high for 4.01 us after EN rises (section "Start-up and release"). The
trim sets the code from the oscillator gain. With K = 2590 the logic bench's lock cases trim to codes 41 to 46 and
bench model to codes 42 to 46 (clean-clone run of 6bb6a62), mid-range; rows pump_match_cold and pump_disabled_cold
cover codes 25 to 63 at ss, 1.14 V and -40 C.

The up and down currents match within 1.5% over VCP from 0.3 to 0.9 V at
every corner, and the pfd's reset overlap is as short as its flip-flops allow
with margin (failure note "Pump offset at the ends of the control range").
The static offset must hold over the whole control range, because
temperature drift after calibration moves the lock point toward its ends.
Bench model takes it from the pump pulse bench started at VCP 0.35 V and at
0.85 V and prints the larger magnitude as model.offset_drift_ps (row
static_offset_drift, at most 25 ps).

Output cascodes and charge in pulses
------------------------------------

A pulse steps VCP by Icp/C1. With the steering switches in triode, the
common node of the pair that is on followed VCP, together with the DAC's
drains behind the closed bit switches, and that node's charge went to the
dummy when the pair switched back. The first pump delivered 0.55 to 0.67 of
its DC current in pulses. Each side of both pairs now drives VCP or the dummy
through a saturated cascode (40 um PMOS and 31.5 um NMOS in all). The
cascodes are split into six binary segments like the DAC, and a segment's
gate sits at the bias (vcasp, vcasn) while its bit is set and at the rail
otherwise, so every code runs them at one current density. Their drop, and
with it the DAC's headroom, is then the same at every code, and the replica
branch, which carries two units of the cascode and steering devices at the
drop of code 48, matches the main branch over the codes. A single cascode
sized for code 63 had left the match at 7.0% at code 63 at tt. The bias is a
diode at one unit's density under 0.3 V (30 kohm at 10 uA) from the rail, so
the cascodes hold the common nodes over VCP 0.45 to 0.75 V at 1.14 V.

Bench pump (``python3 -m pump.bench``, the match deck and the pulse deck side
by side, schematic, at a6c433f's pump and filter) gives, with the gain the
secant from -100 to +100 ps of the charge into the real filter in the second
cycle of a pulse through the real pfd, over the DC current at VDD/2:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - DC code 25 (uA)
     - gain 25
     - DC code 39 (uA)
     - gain 39
     - DC code 63 (uA)
     - gain 63
   * - tt_1v20_25c
     - 205.1
     - 0.831
     - 318.6
     - 0.821
     - 510.9
     - 0.785
   * - ss_1v14_125c
     - 167.4
     - 0.813
     - 259.9
     - 0.794
     - 416.2
     - 0.758
   * - ff_1v26_m40c
     - 258.2
     - 0.832
     - 401.2
     - 0.826
     - 643.4
     - 0.794
   * - ss_1v14_125c, -40 C
     - 159.2
     - 0.856
     - 247.2
     - 0.847
     - 396.2
     - 0.818

The worst up to down mismatch over VCP 0.3 to 0.9 V and codes 25 to 63 is
1.11% at tt, 3.10% at ss, 0.48% at ff and 1.37% at ss and -40 C (row
pump_match_cold, at most 1.5), always at 0.9 V, where the up path leaves
saturation. With the disabled state of section "Disabled state" (bench pump,
``python3 -m pump.bench``, schematic, at the three corners and at ss and
-40 C) the least gains are 0.7855, 0.7576, 0.7940 and 0.8175, no lower than
before, the worst match is 1.11, 3.09, 0.48 and 1.37%, and the DC currents at
VDD/2 are 0.05 to 0.07% lower because of the ratio ladder's head switch. The
disabled pump, benched with FRC high as the logic holds it, puts at most
0.0051 nA into VCP at ss and -40 C (row pump_disabled_cold) and 6.98 nA at ss
and 125 C, the same as with FRC low before.

Row pump_pulse_gain asks for 0.85 at every code and corner and is out of
reach with this pump (doc/failures/cp-pulse-gain-output-cascodes.md and the
two notes before it). A ramp of VCP at the rate of a pulse at code 63
(0.27 V/ns) takes 55 uA out of 416 uA at ss_1v14_125c, as if 0.2 pF hung on
VCP inside the pump: the force switches take 12 uA of it, the 250 kohm
low-pass resistor to the replica 6.5 uA, the dummy amplifier's inputs 3.7 uA
and the cascodes' drains and the off switches most of the rest (a copy of
the static deck with VCP ramped and each group moved off VCP in turn,
schematic). The charge that this load holds at the end of the second cycle
is not counted into the filter.

Amplifiers
----------

The replica amplifier and the dummy buffer have the same first stage. An NMOS
and a PMOS input pair are folded into one cascoded NMOS mirror, so the loop
keeps its gain and its offset stays within about 1 mV while the weight moves
from one pair to the other across 0.3 to 0.9 V at 1.14 V. Both share one
cascode bias. The replica amplifier's NMOS pair is 1 um by 2 um, so that its
drain stays clear of its source up to 0.9 V at ff, 1.14 V and 125 C (failure
note "Pump up current runs high at 0.9 V when fast, hot and at 1.14 V").

The replica amplifier drives the up-source gates (vbp) directly. Its 1 pF
Miller capacitor to the replica node, in series with 20 kohm, keeps the
replica loop between 0.86 and 5.3 MHz with 66 degrees or more of phase
margin.

The dummy buffer adds a common-source output stage of 40 uA, because the
off-side steering devices load the dummy with the DAC's output conductance and
leave an output stage little gain of its own. It is compensated by 0.8 pF
from the dummy to the first-stage output through 30 kohm, which gives 62
degrees or more of phase margin. The 8 pF on the dummy holds the node while
one current is steered into it alone, which happens for the width of the
phase error at every reference edge.

The loop figures of this section come from AC runs of a copy of the pump
with each loop broken at its amplifier's input (schematic, tt_1v20_25c,
ss_1v14_125c and ff_1v26_m40c, VCP 0.3, 0.6 and 0.9 V, code 39). These are
diagnostic runs and no bench keeps them. The closed-loop response of the
dummy is in the results below. The replica loop was measured again with the
1 um by 2 um pair (also at the crossings ss_1v14_m40c and ff_1v14_125c):

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Case
     - 0.3 V
     - 0.6 V
     - 0.9 V
   * - tt_1v20_25c
     - 2.78 MHz, 76 deg
     - 3.74 MHz, 72 deg
     - 1.88 MHz, 80 deg
   * - ss_1v14_125c
     - 1.96 MHz, 76 deg
     - 2.53 MHz, 72 deg
     - 0.86 MHz, 83 deg
   * - ff_1v26_m40c
     - 3.95 MHz, 76 deg
     - 5.28 MHz, 72 deg
     - 3.82 MHz, 75 deg
   * - ss_1v14_m40c
     - 2.32 MHz, 81 deg
     - 3.36 MHz, 77 deg
     - 1.34 MHz, 84 deg
   * - ff_1v14_125c
     - 2.81 MHz, 71 deg
     - 3.50 MHz, 66 deg
     - 1.22 MHz, 80 deg

With the 2 um by 1 um pair the same runs gave 2.56 to 6.21 MHz and 64 to
82 degrees, and the loop gain at 0.9 V and ff_1v14_125c was 24 dB against
28 dB now.

Disabled state
--------------

The logic holds FRC high while EN is low, so everything that FRC powers is
also gated by EN. The force-select NANDs take EN as one more input, so no
force switch closes while the pump is disabled, and the force ladder's head
and foot are driven from a NAND of FRC and EN. A 96 um PMOS head, gated by
the inverted enable, switches the ratio ladder. It drops 0.7 to 1.0 mV at
40 uA over the three corners, so tap1 moves by under 0.1%. The reference
switch, the bias clamps and the pull-up on vbp already held the rest of the
pump off.

With the ratio ladder off, tap4 falls to VSS. The 20 kohm rest resistor,
which holds the idle force ladder at VDD/2 in lock, is therefore opened by a
transmission gate while EN is low, and two 1.2 Mohm rhigh resistors hold the
idle ladder near VDD/2, so that the off force switches on VCP keep their
reverse gate drive. The divider draws about 0.5 uA at tt_1v20_25c whether or
not the pump is enabled. Without it the idle ladder followed tap4 to VSS, the NMOS force
switches sat at zero gate drive, and the disabled pump put 1.45 nA into VCP
at 0.9 V and tt_1v20_25c against 0.29 nA with it (a diagnostic copy of the
disabled deck, schematic).

Bench pump reads the disabled pump's supply in benches/cp_disabled.sp: EN
low, FRC high, FSEL 00, UP and DN idle, at codes 35 (the logic's code after
reset) and 63 (every bit switch closed), with VCP held at 0.3 V, VDD/2 and
0.9 V. The current counted is that of the pump's VDD pin and its IBCP pin.
The 20 uA in the bench's bias diode belongs to the bias block and is not
counted. The largest of the six points is pump.disabled_supply_ua (row
pump_disabled_supply, at most 10 uA at every corner). Figures in uA from
``python3 -m pump.bench`` (schematic), with the same deck run on the pump
before the gating in the last column:

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Case
     - largest
     - at VDD/2
     - current into VCP (nA, bench pump's disabled_na)
     - before the gating, at VDD/2
   * - tt_1v20_25c
     - 0.516
     - 0.516
     - 0.296
     - 526
   * - ss_1v14_125c
     - 0.680
     - 0.678
     - 6.98
     - 449
   * - ff_1v26_m40c
     - 0.622
     - 0.622
     - 0.078
     - 615
   * - ss_1v14_125c, -40 C
     - 0.329
     - 0.329
     - 0.0051
     - not run

The hold divider takes most of the present figure. Before the gating the
force ladder ran and forced VCP to VDD/2, and the ratio ladder drew its
40 uA, so a disabled channel took about 0.63 mW at tt_1v20_25c. The pump now
leaves VCP to its own leakage while disabled, so the filter drifts toward a
rail before EN rises (section "Start-up and release").

Results
-------

The figures of this section were run before the output cascodes, the 8.8 uA
unit, the halved force switches and the present loop filter, and were not
repeated; section "Output cascodes and charge in pulses" gives bench pump's
figures for the present pump. Subsection "Start-up and release" was run again
with the present pump and filter. Every figure below is a schematic simulation of
the pump, from the deck
benches/NAME.sp run with the header and block netlists that ``python3 -m
base.bench benches/NAME.sp --corner CORNER`` writes, at the corner named in
the table, with the present spice/cp.sp and spice/pfd.sp unless the text says
otherwise. The runs of benches/cp_current.sp, cp_charge.sp, cp_pulse.sp,
cp_efficiency.sp, cp_force.sp, cp_dummy.sp and cp_start.sp came just before
the middle force switch got its present 40 um NMOS and 34 um PMOS halves (24
and 48 um before), which those decks see only as capacitance on VCP and as the
kick at the release of FRC. The IBCP bias is an ideal 20 uA into a diode, and
UP and DN come through kit inverters or the real pfd. Mismatch is (up - down)
over the mean of the two.

Dummy node
~~~~~~~~~~

Largest difference between the dummy and VCP from 0.3 to 0.9 V in mV, with UP
and DN idle so that both currents run through the dummy, from a DC sweep of
VCP (benches/cp_dummy.sp, schematic). The same sweep at tt_1v20_25c with VDD
at 1.14 V gives 0.10 mV or less at every code. The present pump gives the
figures of both tables below within 0.01 mV and 0.1 MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12

   * - Corner
     - code 0
     - code 25
     - code 39
     - code 50
     - code 63
   * - tt_1v20_25c
     - 0.08
     - 0.07
     - 0.08
     - 0.08
     - 0.09
   * - ss_1v14_125c
     - 0.25
     - 0.26
     - 0.25
     - 0.22
     - 0.21
   * - ff_1v26_m40c
     - 0.03
     - 0.03
     - 0.03
     - 0.04
     - 0.05

Closed-loop response from VCP to the dummy at code 39, peaking in dB and -3 dB
bandwidth in MHz (benches/cp_dummy.sp, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 0.3 V peak
     - 0.3 V band
     - 0.6 V peak
     - 0.6 V band
     - 0.9 V peak
     - 0.9 V band
   * - tt_1v20_25c
     - 0.02
     - 26.7
     - 0.25
     - 36.4
     - 0.17
     - 14.0
   * - ss_1v14_125c
     - 0.05
     - 12.9
     - 0.54
     - 17.8
     - 0.08
     - 4.7
   * - ff_1v26_m40c
     - 0.02
     - 52.9
     - 0.09
     - 63.4
     - 0.19
     - 38.6

Current against VCP
~~~~~~~~~~~~~~~~~~~

Up and down current in uA and their mismatch in percent at code 39, from a DC
sweep of VCP (benches/cp_current.sp, schematic, at tt_1v20_25c, ss_1v14_125c
and ff_1v26_m40c). VDD/2 is 0.60, 0.57 and 0.63 V at the three corners.

.. list-table::
   :header-rows: 2
   :widths: 10 10 10 10 10 10 10 10 10 10

   * -
     - tt_1v20_25c
     -
     -
     - ss_1v14_125c
     -
     -
     - ff_1v26_m40c
     -
     -
   * - VCP (V)
     - up
     - down
     - mismatch
     - up
     - down
     - mismatch
     - up
     - down
     - mismatch
   * - 0.3
     - 378.2
     - 377.0
     - +0.30
     - 303.4
     - 302.6
     - +0.29
     - 482.3
     - 480.5
     - +0.38
   * - 0.4
     - 392.1
     - 391.1
     - +0.26
     - 313.1
     - 312.4
     - +0.22
     - 502.1
     - 500.5
     - +0.33
   * - 0.5
     - 402.2
     - 401.5
     - +0.18
     - 319.1
     - 318.8
     - +0.11
     - 517.9
     - 516.4
     - +0.29
   * - 0.6
     - 407.4
     - 407.2
     - +0.05
     - 321.7
     - 321.8
     - -0.02
     - 528.4
     - 527.3
     - +0.21
   * - 0.7
     - 409.4
     - 409.5
     - -0.03
     - 322.8
     - 323.0
     - -0.06
     - 533.1
     - 532.6
     - +0.10
   * - 0.8
     - 410.3
     - 410.5
     - -0.04
     - 323.5
     - 323.6
     - -0.06
     - 534.9
     - 534.7
     - +0.05
   * - 0.9
     - 411.0
     - 411.1
     - -0.03
     - 324.3
     - 324.1
     - +0.04
     - 535.9
     - 535.7
     - +0.04
   * - VDD/2
     - 407.4
     - 407.2
     - +0.05
     - 321.2
     - 321.2
     - +0.01
     - 530.3
     - 529.4
     - +0.17

Mean current in uA and mismatch in percent at VDD/2 for codes across the trim
range and at full scale, with the largest mismatch between 0.3 and 0.9 V
(benches/cp_current.sp, schematic, same three corners). The match is within
0.59% at VDD/2 and 0.61% over the whole range for codes 25 to 50 at every
corner, and within 1.42% for code 63.

.. list-table::
   :header-rows: 2
   :widths: 7 7 8 14 7 8 14 7 8 14

   * -
     - tt_1v20_25c
     -
     -
     - ss_1v14_125c
     -
     -
     - ff_1v26_m40c
     -
     -
   * - Code
     - current
     - at VDD/2
     - worst, 0.3 to 0.9 V
     - current
     - at VDD/2
     - worst, 0.3 to 0.9 V
     - current
     - at VDD/2
     - worst, 0.3 to 0.9 V
   * - 25
     - 263
     - -0.46
     - -0.55 at 0.7 V
     - 207
     - -0.48
     - -0.52 at 0.7 V
     - 342
     - -0.39
     - -0.54 at 0.8 V
   * - 35
     - 366
     - -0.09
     - +0.22 at 0.3 V
     - 289
     - -0.13
     - +0.20 at 0.9 V
     - 476
     - +0.01
     - +0.29 at 0.3 V
   * - 39
     - 407
     - +0.05
     - +0.30 at 0.3 V
     - 321
     - +0.01
     - +0.29 at 0.3 V
     - 530
     - +0.17
     - +0.38 at 0.3 V
   * - 50
     - 520
     - +0.44
     - +0.52 at 0.4 V
     - 410
     - +0.38
     - +0.56 at 0.3 V
     - 676
     - +0.59
     - +0.61 at 0.5 V
   * - 63
     - 652
     - +0.88
     - +0.91 at 0.5 V
     - 514
     - +0.81
     - -1.42 at 0.9 V
     - 848
     - +1.07
     - +1.07 at 0.6 V

With EN and FRC low this pump drew the ratio ladder's current alone (39.7 uA
at tt_1v20_25c), before the gating of section "Disabled state", and put at
most 0.73, 9.6 and 0.14 nA into VCP between 0.25 and 0.95 V at tt, ss and ff
over codes 25 to 63 (same runs). Bench pump
(benches/cp_match.sp, ``signoff sim`` at each corner's own temperature with
``--at``, schematic)
gives a worst match of 0.91, 1.42 and 1.07% over codes 25 to 63 and 0.3 to
0.9 V at tt, ss and ff, and rows pump_match_cold and pump_disabled_cold read
0.87% and 8.3 pA at ss and -40 C.

Reset overlap and steering timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfd clears its flip-flops through a NAND and two inverters. The second
inverter is an inv_2, because with an inv_1 there ngspice found no operating
point for benches/pfd_timing.sp at ss and -40 C. Reset overlap with the inputs
in phase, and how long reset stays low after the first Q has fallen, in ps
(benches/pfd_timing.sp with two added measures, schematic). UP to DN skew is
under 0.1 ps and every complementary alignment within 3.6 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Case
     - overlap, two inverters
     - reset after the first Q
     - overlap, four inverters
     - overlap, no inverter
   * - tt_1v20_25c
     - 357
     - 80
     - 417
     - 329
   * - ss_1v14_125c
     - 503
     - 112
     - 588
     - 464
   * - ff_1v26_m40c
     - 259
     - 58
     - 302
     - 241
   * - ss_1v14_m40c
     - 492
     - 108
     - 573
     - 452
   * - ff_1v14_125c
     - 328
     - 74
     - not run
     - not run

Without the inverters reset would stay low only 21 to 40 ps after the first
Q falls, and the overlap would shorten by 18 to 40 ps more. The pump needs
much less: in a gate-level copy of its steering driven by the pfd with the
inputs in phase and the switches' channels at the voltages of VCP 0.6 V, the
output-side switch is fully on while the dummy-side switch is fully off (gates
within 10% of the rails) for the times below. The same runs give the
difference of the mean crossings of the two pairs at turn-on and at turn-off,
and their difference, which is the width that the up current is on for
longer than the down current.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 19 19

   * - Case
     - fully on, up and down (ps)
     - turn-on, up minus down (ps)
     - turn-off, up minus down (ps)
     - width, up minus down (ps)
   * - tt_1v20_25c
     - 243, 243
     - -0.7
     - -0.1
     - +0.6
   * - ss_1v14_125c
     - 346, 346
     - -4.3
     - -2.4
     - +1.9
   * - ff_1v26_m40c
     - 171, 175
     - +2.6
     - -0.3
     - -2.8
   * - ss_1v14_m40c
     - 347, 341
     - -5.0
     - -1.4
     - +3.6
   * - ff_1v14_125c
     - 213, 220
     - +3.9
     - -1.5
     - -5.4

Static offset over the control range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The static offset at a given VCP is the edge error at which the net charge
per cycle crosses zero, in the pump pulse bench of bench model's fit (the
pump_pulse deck of model/benches.py: refbuf, pfd, pump and filter, FDIV from
a kit buffer sliding through -35 to +25 ps in 10 ps steps, every filter node
started at the VCP named and FRC low), from the least-squares line through
its six cycles. A negative offset means FDIV ahead of REF. Figures in ps at
the code that the trim gives at each corner (52, 54 and 55), run by hand
outside bench model (schematic); the last column is ss_1v14_125c moved to
-40 C, started at 0.37 V in place of 0.35 V.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Start
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
     - ss_1v14_m40c
   * - 0.35 V
     - +0.9
     - +0.7
     - +4.1
     - +0.8
   * - VDD/2
     - +4.0
     - +4.4
     - +4.4
     - not run
   * - 0.85 V
     - -5.0
     - -9.4
     - -0.4
     - -2.8

VCP moves by 10 to 25 mV over the six cycles. Before the present steering and
reset the same runs gave -30.9, -16.7 and -56.8 ps at tt, -39.4, -19.9 and
-96.7 ps at ss, -29.5, -20.2 and -44.6 ps at ff, and -32.8 and -65.4 ps at
ss_1v14_m40c (failure note "Pump offset at the ends of the control range",
with the attempts in between). Bench model (``signoff sim`` at each corner,
schematic blocks) gives model.offset_drift_ps of 4.96, 9.46 and 4.11 ps at
tt, ss and ff at the trimmed codes 52, 53 and 55; the runs at tt and ff came
before the last resizing of the middle force switch, which these runs, with
FRC low, see only as capacitance on VCP.

Charge per cycle against phase offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Net charge into VCP in fC over one reference cycle, with the real pfd driven
at 200 MHz through 50 ohm and FDIV late by the offset, VCP held on 1 nF, at
code 39 (benches/cp_charge.sp, schematic, at each corner named). The second
cycle after the first reference edge is measured, and later cycles differ by
under 0.2 fC. The zero crossing is the offset at which the charge is zero,
from the points at -20, 0 and +20 ps, and is the static offset that the pump
and pfd would give a loop locked at that VCP.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 10 10 10 10 14

   * - Corner
     - VCP (V)
     - -155 ps
     - -20 ps
     - 0 ps
     - +20 ps
     - +155 ps
     - zero crossing (ps)
   * - tt_1v20_25c
     - 0.3
     - -54.5
     - -6.9
     - +0.4
     - +7.9
     - +55.4
     - -1.0
   * - tt_1v20_25c
     - 0.6
     - -62.0
     - -8.5
     - -0.1
     - +8.5
     - +63.5
     - +0.3
   * - tt_1v20_25c
     - 0.9
     - -59.0
     - -8.5
     - -0.4
     - +8.0
     - +61.9
     - +1.1
   * - ss_1v14_125c
     - 0.3
     - -43.5
     - -5.2
     - +0.7
     - +6.8
     - +45.7
     - -2.5
   * - ss_1v14_125c
     - 0.6
     - -48.8
     - -6.4
     - +0.2
     - +6.9
     - +51.0
     - -0.5
   * - ss_1v14_125c
     - 0.9
     - -45.8
     - -5.9
     - +0.5
     - +6.9
     - +49.5
     - -1.4
   * - ff_1v26_m40c
     - 0.3
     - -72.3
     - -10.5
     - -1.1
     - +8.6
     - +68.7
     - +2.2
   * - ff_1v26_m40c
     - 0.6
     - -82.1
     - -12.5
     - -1.6
     - +9.5
     - +79.8
     - +2.8
   * - ff_1v26_m40c
     - 0.9
     - -79.4
     - -12.9
     - -1.9
     - +8.8
     - +78.8
     - +3.5

The zero crossing stays within 3.5 ps from 0.3 to 0.9 V at every corner,
against 11 ps with the earlier steering and reset, and the charge slope over
+/-155 ps is 355 to 405 uA at tt_1v20_25c against a DC current of 407 uA.

Pulses in lock
~~~~~~~~~~~~~~

The pump at code 39 drives the loop filter with coincident 0.4 ns UP and DN
pulses at 200 MHz through kit inverters, starting forced at VDD/2 and released
after 8 ns (benches/cp_pulse.sp, schematic, at each corner). The static offset
is the phase error at which the loop would cancel the net charge, that is the
net charge over the pump current at VDD/2, with a negative sign meaning FDIV
ahead of REF. Power is the pump's own supply, averaged over the 20 settled
cycles.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - net charge per cycle, cycles 11 to 30 after release (fC)
     - +3.68
     - +2.52
     - +3.24
   * - net charge per cycle, first 10 cycles (fC)
     - +3.80
     - +3.04
     - +3.23
   * - VCP drift per cycle (uV)
     - +292
     - +123
     - +244
   * - VCP ripple, peak to peak (mV)
     - 15.1
     - 11.4
     - 17.3
   * - VTUNE ripple, peak to peak (mV)
     - 5.6
     - 3.9
     - 6.7
   * - dummy node ripple, peak to peak (mV)
     - 1.4
     - 1.0
     - 1.6
   * - pump supply power (uW)
     - 950
     - 762
     - 1214
   * - pump current at VDD/2, code 39 (uA)
     - 407.3
     - 321.7
     - 527.8
   * - static offset, net charge over current (ps)
     - -9.0
     - -7.8
     - -6.1

These offsets are larger than the zero crossings of the charge bench, because
the pulses here are ideal and coincident and VCP carries the filter ripple.
With the earlier steering and four-inverter reset the same runs gave +6.66,
-3.72 and +10.95 fC a cycle, VCP ripple of 50.9, 43.5 and 59.6 mV and 780, 611
and 1021 uW. The ripple fell because the up and down pairs now switch
together, and the power rose by 170 to 190 uW, which the switch gate drivers
take at 200 MHz. The loop model takes its offset from a pulse bench of its
own.

Current in pulses
~~~~~~~~~~~~~~~~~

Charge per cycle against edge error with the real pfd and the pump driving
the loop filter itself, every filter node started at VDD/2, expressed as the
current that the extra width of UP or DN delivers, from the points at -100,
0 and +100 ps (benches/cp_efficiency.sp, since folded into
benches/cp_pulse_gain.sp, schematic). The ratio is that
current over the DC current at VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 14 14 14

   * - Corner
     - Code
     - up (uA)
     - down (uA)
     - up ratio
     - down ratio
   * - tt_1v20_25c
     - 39
     - 251
     - 254
     - 0.62
     - 0.62
   * - tt_1v20_25c
     - 63
     - 361
     - 370
     - 0.55
     - 0.57
   * - ss_1v14_125c
     - 39
     - 204
     - 201
     - 0.63
     - 0.63
   * - ss_1v14_125c
     - 63
     - 297
     - 294
     - 0.58
     - 0.57
   * - ff_1v26_m40c
     - 39
     - 298
     - 326
     - 0.57
     - 0.62
   * - ff_1v26_m40c
     - 63
     - 421
     - 465
     - 0.50
     - 0.55

With the earlier steering these runs gave 267 to 268 uA at code 39 and 374 to
376 uA at code 63 at tt_1v20_25c, so the present pump delivers about 5% less
in pulses, which lowers the trimmed bandwidth (failure note "Model against the
settling run after the pump's steering and forcing changed"). With VCP held on
1 nF the same pulses deliver the DC current. With the real filter VCP rises by
tens of millivolts through C1 during the pulse. The steering pairs work in
triode, so the common node of each pair that is on follows VCP, and the charge
that moves it is returned to the dummy when the pair switches back, never
reaching the filter. Each switched node adds about 160 fF at code 39 (a 10 mV
step of VCP in a copy of benches/cp_current.sp, tt_1v20_25c), most of it the
drains of the DAC sources behind the closed bit switches, so the ratio falls
as the code rises. A copy of the pump with the bit-switch gates held at
cascode levels by ideal sources (0.30 and 0.90 V, diagnostic only) raised the
ratio at code 63 to 0.76 and 0.77 at tt_1v20_25c.

Forced VCP
~~~~~~~~~~

Tap voltage and source resistance of the forced VCP, from bench model's force
fit (the force_dc deck of model/benches.py, the parked pump at code 52 with
10 uA drawn and fed, run by hand, schematic). Voltages are given as their
difference from 1/2, 3/8 and 5/8 of VDD; the last two rows are the crossings.

.. list-table::
   :header-rows: 1
   :widths: 18 27 27 27

   * - Case
     - middle tap
     - 3/8 tap
     - 5/8 tap
   * - tt_1v20_25c
     - -0.2 mV, 0.72 kohm
     - -0.7 mV, 0.75 kohm
     - +0.2 mV, 0.70 kohm
   * - ss_1v14_125c
     - -0.1 mV, 0.85 kohm
     - -0.2 mV, 0.89 kohm
     - -0.2 mV, 0.82 kohm
   * - ff_1v26_m40c
     - +0.4 mV, 0.61 kohm
     - -0.3 mV, 0.64 kohm
     - +1.2 mV, 0.60 kohm
   * - ss_1v14_m40c
     - +0.4 mV, 1.24 kohm
     - -0.9 mV, 0.95 kohm
     - -0.4 mV, 0.89 kohm
   * - ff_1v14_125c
     - +1.2 mV, 0.63 kohm
     - +1.2 mV, 0.69 kohm
     - +1.3 mV, 0.62 kohm

The taps of the reference ladder, through the earlier 1 kohm switches, gave
9.5, 8.5 and 8.7 kohm at tt_1v20_25c, 11.1, 10.2 and 10.5 kohm at
ss_1v14_125c and 8.0, 7.3 and 7.4 kohm at ff_1v26_m40c. At ss_1v14_m40c both
halves of the middle switch have little gate drive, which leaves 1.24 kohm.
The middle switch's NMOS half is the wider, so that its falling gate cancels
the charge that the PMOS half's rising gate puts on VCP when FRC falls: VCP
moves by -0.5, -0.6 and -0.4 mV at tt, ss and ff and -1.1 mV at ss_1v14_m40c
at release, against +11.5 and +9.7 mV at tt and ss with a 24 um NMOS and
48 um PMOS and +1.2 mV with the earlier 1 kohm switches (a copy of
benches/cp_settle.sp with FRC falling at 20 ns, schematic).

VTUNE's difference from the new tap, in mV, 16 and 64 cycles of the 100 MHz
logic clock after each tap change of the logic's sequence, with the loop
filter and 0.15 pF for the varactor on VTUNE, code 52
(benches/cp_settle.sp, schematic). C2's own lag behind the tap after 16
cycles is given beside it; VCP differs from VTUNE by under 0.05 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 27 27 27

   * - Step
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - VDD/2 to 3/8
     - +3.5, +0.1 (C2 +80)
     - +4.5, +0.9 (C2 +86)
     - +3.4, +0.2 (C2 +72)
   * - 3/8 to 5/8
     - -7.6, -1.2 (C2 -161)
     - -8.9, -2.3 (C2 -172)
     - -5.7, +0.3 (C2 -144)
   * - 5/8 to VDD/2
     - +3.7, +0.5 (C2 +80)
     - +4.1, +0.8 (C2 +84)
     - +3.9, +0.9 (C2 +73)

The steps are 150, 300 and 150 mV at tt_1v20_25c. With the earlier source the
same deck gave +39.9, -81.6 and +39.8 mV after 16 cycles and +13.1, -26.5 and
+13.4 mV after 64 at tt_1v20_25c, and up to -86.6 and -34.7 mV at
ss_1v14_125c.

Deviation of VCP from its tap in mV with FRC asserted and UP and DN toggling
at 200 MHz with unequal widths, code 39, from 20 to 80 ns (benches/cp_force.sp,
schematic). The deviation is the tap's own offset from its fraction of VDD;
the ripple from the toggling inputs is under 0.01 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - FSEL 00
     - FSEL 01
     - FSEL 10
   * - tt_1v20_25c
     - -0.24 to -0.23
     - -0.73 to -0.72
     - +0.25 to +0.26
   * - ss_1v14_125c
     - -0.21 to -0.20
     - -0.29 to -0.28
     - -0.13 to -0.13
   * - ff_1v26_m40c
     - +0.43 to +0.43
     - -0.33 to -0.33
     - +1.19 to +1.20

Current into VCP in nA in lock, with EN high, FRC low and UP and DN idle, and
with the pump disabled (EN low), at code 52 over VCP from 0.3 to 0.9 V, from
a DC sweep (benches/cp_leak.sp, schematic). A negative current leaves VCP. The
last two rows are the crossings.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Case
     - idle, 0.3 / 0.6 / 0.9 V
     - disabled, 0.3 / 0.6 / 0.9 V
     - idle, earlier force path
     - disabled, earlier force path
   * - tt_1v20_25c
     - -0.07 / -0.03 / +0.02
     - +0.17 / +0.40 / +0.69
     - -0.03 / -0.01 / +0.01
     - +0.21 / +0.42 / +0.68
   * - ss_1v14_125c
     - -9.6 / -6.3 / -2.9
     - -7.6 / -3.4 / +1.0
     - -3.6 / -2.3 / -1.1
     - -1.6 / +0.5 / +2.9
   * - ff_1v26_m40c
     - -0.15 / -0.06 / +0.02
     - -0.10 / +0.02 / +0.14
     - -0.06 / -0.03 / +0.01
     - -0.02 / +0.06 / +0.12
   * - ss_1v14_m40c
     - -0.010 / -0.004 / +0.003
     - -0.007 / -0.002 / +0.004
     - -0.006 / -0.003 / +0.001
     - -0.003 / 0.000 / +0.002
   * - ff_1v14_125c
     - -11.7 / -7.5 / -2.9
     - +44.3 / +75.7 / +110.8
     - -4.3 / -2.8 / -2.2
     - +51.8 / +80.4 / +111.5

The earlier columns are the same deck with the force switches and ladder and
the replica pair of the earlier pump and the present steering. The added
current at ss_1v14_125c is the drain junction leakage of the larger PMOS
switches on VCP (about 3 nA each from the middle and 5/8 switches at 0.3 V,
from the device operating points). A loop locked at 400 uA that loses 9.6 nA
this way settles with about 0.12 ps more static offset. With the idle ladder
floating instead of held at VDD/2, the
case ff_1v14_125c gave 167 nA (failure note "Forced VCP too soft to hold the
C2 node's lag").

The larger switches add about 65 fF to VCP: the idle pump presents 162, 159
and 184 fF at 0.3, 0.6 and 0.9 V against 97, 93 and 117 fF before (an AC run
at 10 MHz in a copy of benches/cp_leak.sp, tt_1v20_25c, schematic). The loop
model leaves the pump's own capacitance out.

Start-up and release
~~~~~~~~~~~~~~~~~~~~

Time in ns from EN rising until vbp and vbn are within 1 mV of their final
values and the dummy is within 1 mV of its final offset from VCP, with VCP
forced to VDD/2 through the filter, code 39 and UP and DN idle
(benches/cp_start.sp, first run, ``make bench DECK=benches/cp_start.sp`` at
each corner, schematic). The filter is held at VDD/2 until EN rises, and
VTUNE carries the varactor and wire loads of pll_core. The pump is ready when
the last of the three has settled.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21

   * - Corner
     - vbp
     - vbn
     - dummy
   * - tt_1v20_25c
     - 938
     - 726
     - 1009
   * - ss_1v14_125c
     - 1043
     - 810
     - 1138
   * - ff_1v26_m40c
     - 795
     - 621
     - 848

The pump before the gating of section "Disabled state" gave the same times
within 0.5 ns in the same deck. An earlier pump gave 999, 824 and 1069 ns at
tt_1v20_25c and 1105, 899 and 1197 ns at ss_1v14_125c.

vbp is held at VDD while EN is low, because at ss and -40 C it otherwise
floated on leakage (failure note "Disabled pump leaves its up-source gate
floating when slow and cold"), so the replica loop starts from the rail.
Before that device the pump was ready after 584, 614 and 574 ns, and with the
replica amplifier's earlier 2 um by 1 um NMOS pair after 1044, 1158 and
864 ns.

The logic holds FRC high for 400 LCLK cycles (4.01 us at 200 MHz) after EN
rises and writes ICP 64 LCLK cycles (0.64 us) before FRC falls. The release
runs of the same deck follow that sequence with UP and DN idle. EN rises at
10 ns, ICP steps from 35 to 63 (the largest step of the DAC) at 3380 ns and
FRC falls at 4020 ns. In the first run VCP starts where the disabled pump's
leakage leaves it. In the second the filter is held at VDD/2 until EN rises,
which leaves the pump's own release. The table gives VCP when EN rises, C2's
lag behind the tap when FRC falls, the range of VCP in the 50 ns after
release, VTUNE's step from just before release to 100 ns and 1 us after it,
and VTUNE's drift from 100 ns to 1.2 us after release, in mV unless marked
(same runs, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 12 12 12

   * - Corner
     - filter
     - VCP at EN (V)
     - C2 lag
     - VCP after release
     - VTUNE, 100 ns
     - VTUNE, 1 us
     - drift
   * - tt_1v20_25c
     - as left
     - 0.098
     - -0.47
     - -1.2 to +9.5
     - -0.85
     - -1.20
     - -0.38
   * - tt_1v20_25c
     - held
     - 0.600
     - -0.24
     - -1.1 to +9.5
     - 0.00
     - -0.01
     - 0.00
   * - ss_1v14_125c
     - as left
     - 1.020
     - +0.63
     - -1.2 to +7.1
     - +2.11
     - +2.99
     - +1.01
   * - ss_1v14_125c
     - held
     - 0.570
     - -0.21
     - -1.3 to +7.1
     - +0.17
     - +0.44
     - +0.32
   * - ff_1v26_m40c
     - as left
     - 0.606
     - +0.42
     - -0.8 to +11.1
     - -0.09
     - -0.16
     - -0.07
   * - ff_1v26_m40c
     - held
     - 0.630
     - +0.43
     - -0.8 to +11.1
     - -0.07
     - -0.14
     - -0.06

The pump's own release moves VTUNE by under 0.5 mV, with a spike of about
10 mV on VCP that C2 absorbs within tens of nanoseconds. The hold was first
1.2 us, the pump's start time alone, and from a filter left to drift while
the pump was disabled C2 then still lagged the tap by 48 and 67 mV at tt and
ss when FRC fell, and VTUNE stepped by 50 to 72 mV (the same deck with ICP
at 570 ns and FRC at 1210 ns). R2 and C2's time constant is about 0.5 us
(0.6 us at ss_1v14_125c), and a start 0.5 V from the tap needs about 3.2 us
of forcing at tt_1v20_25c and 3.9 us at ss_1v14_125c to bring C2 within
1 mV. The 4 pF of the replica's low pass, which lags the forced VCP and
charges from the filter through 250 kohm, added 5 to 6 mV of drift after a
1.2 us hold and adds at most 1 mV now. In calibration FRC stays high for the
first 30 us in any case, so the hold matters for a release without the
search, as in manual mode.

While the replica loop settles, the up and down currents parked in the dummy
differ by hundreds of microamperes, so the dummy swings by several hundred
millivolts before it settles, and its swing couples into vbp and vbn through
the DAC.
