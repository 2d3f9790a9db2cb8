Charge pump
===========

The pump (spice/cp.sp) is a current-steering design with a 6-bit current DAC
of nominally 10 uA units. The down sources are mirrored from a reference of
VDD/8 across two units of the rppd ratio ladder, so the pump current follows
VDD over a resistor of the filter's kind. The up sources are set by a replica
branch of two up and two down units, whose amplifier holds the replica node at
VCP. The amplifier sees VCP through a low pass of about 1 us (250 kohm and
4 pF), so it follows the settled control voltage and not the ripple of each
pulse. While UP or DN is low, its current is steered into a dummy node of 8 pF,
which a buffer holds at VCP. The steering gates are cross-coupled latches, so
the PMOS pair only overlaps low and the NMOS pair only overlaps high, and the
common source nodes never float.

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
     - current code, about 10.4 uA a step at tt_1v20_25c
   * - FRC, FSEL[1:0]
     - force VCP to a ladder tap and park both currents in the dummy branch
   * - EN
     - enable; with EN low only the ratio ladder draws current (39.7 uA)
   * - IBCP
     - 20 uA bias from the constant-gm block
   * - VDD, VSS
     - supply

While FRC is asserted, VCP is connected to the ladder through a transmission
gate of about 1 kohm, at 3/8 VDD for FSEL 01, 5/8 VDD for FSEL 10 and VDD/2
otherwise. The pump is released together with FRC. The trim sets the code
from the oscillator gain. With the trim constant of the present model
(K = 3300) the logic bench trims to codes 54 to 62 and bench spur to code 53
at ss, so the pump works near the top of its range; the tables below give
codes 25 to 50 and 63, and rows pump_match_cold and pump_disabled_cold cover
codes 25 to 63 at ss, 1.14 V and -40 C.

The design target is an up to down match within 1.5% at the operating point
(VCP at VDD/2 after the trim), which keeps the static offset under 10 ps with
the pfd reset overlap that the budget was worked with, 0.41 ns (0.64 ns
slow); bench pfd_timing now gives 417, 588 and 302 ps at tt, ss and ff
(schematic). Because temperature drift
after calibration moves the lock point toward the ends of the control range,
the static offset must also hold from 0.3 to 0.9 V.

Amplifiers
----------

The replica amplifier and the dummy buffer have the same first stage. An NMOS
and a PMOS input pair are folded into one cascoded NMOS mirror, so the loop
keeps its gain and its offset stays within about 1 mV while the weight moves
from one pair to the other across 0.3 to 0.9 V at 1.14 V. Both share one
cascode bias.

The replica amplifier drives the up-source gates (vbp) directly. Its 1 pF
Miller capacitor to the replica node, in series with 20 kohm, keeps the
replica loop between 1.2 and 6.2 MHz with 70 degrees or more of phase margin.

The dummy buffer adds a common-source output stage of 40 uA, because the
off-side steering devices load the dummy with the DAC's output conductance and
leave an output stage little gain of its own. It is compensated by 0.8 pF
from the dummy to the first-stage output through 30 kohm, which gives 62
degrees or more of phase margin. The 8 pF on the dummy holds the node while
one current is steered into it alone, which happens at every edge because the
down pair switches 20 to 60 ps ahead of the up pair.

The loop figures of this section come from AC runs of a copy of the pump
with each loop broken at its amplifier's input (schematic, tt_1v20_25c,
ss_1v14_125c and ff_1v26_m40c, VCP 0.3, 0.6 and 0.9 V, code 39). These are
diagnostic runs and no bench keeps them. The closed-loop response of the
dummy is in the results below.

Results
-------

Every figure below is a schematic simulation of the pump, from
``python3 -m base.bench benches/NAME.sp --corner CORNER`` at the corner named in
the table. The IBCP bias is an ideal 20 uA into a diode, and UP and DN come
through kit inverters or the real pfd. Mismatch is (up - down) over the mean
of the two.

Dummy node
~~~~~~~~~~

Largest difference between the dummy and VCP from 0.3 to 0.9 V in mV, with UP
and DN idle so that both currents run through the dummy, from a DC sweep of
VCP (benches/cp_dummy.sp, schematic). The same sweep at tt_1v20_25c with VDD
at 1.14 V gives 0.10 mV or less at every code.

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
     - 378.1
     - 377.0
     - +0.29
     - 303.3
     - 302.5
     - +0.28
     - 482.2
     - 480.5
     - +0.36
   * - 0.4
     - 392.1
     - 391.1
     - +0.25
     - 313.0
     - 312.3
     - +0.21
     - 502.1
     - 500.5
     - +0.32
   * - 0.5
     - 402.2
     - 401.5
     - +0.18
     - 319.0
     - 318.7
     - +0.10
     - 517.9
     - 516.4
     - +0.28
   * - 0.6
     - 407.4
     - 407.2
     - +0.05
     - 321.6
     - 321.7
     - -0.02
     - 528.3
     - 527.3
     - +0.20
   * - 0.7
     - 409.4
     - 409.5
     - -0.03
     - 322.7
     - 322.9
     - -0.07
     - 533.1
     - 532.6
     - +0.10
   * - 0.8
     - 410.3
     - 410.4
     - -0.05
     - 323.3
     - 323.5
     - -0.06
     - 534.9
     - 534.7
     - +0.05
   * - 0.9
     - 411.0
     - 411.1
     - -0.03
     - 324.1
     - 324.0
     - +0.04
     - 535.9
     - 535.7
     - +0.04
   * - VDD/2
     - 407.4
     - 407.2
     - +0.05
     - 321.1
     - 321.1
     - +0.01
     - 530.3
     - 529.4
     - +0.17

Mean current in uA and mismatch in percent at VDD/2 for codes across the trim
range and at full scale, with the largest mismatch between 0.3 and 0.9 V
(benches/cp_current.sp, schematic, same three corners). The match is within
0.59% at VDD/2 and 0.61% over the whole range for codes 25 to 50 at every
corner.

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
     - -0.47
     - -0.55 at 0.7 V
     - 207
     - -0.49
     - -0.52 at 0.7 V
     - 342
     - -0.39
     - -0.54 at 0.8 V
   * - 35
     - 366
     - -0.09
     - +0.21 at 0.3 V
     - 289
     - -0.13
     - -0.19 at 0.7 V
     - 476
     - +0.01
     - +0.27 at 0.3 V
   * - 39
     - 407
     - +0.05
     - +0.29 at 0.3 V
     - 321
     - +0.01
     - +0.28 at 0.3 V
     - 530
     - +0.17
     - +0.36 at 0.3 V
   * - 50
     - 520
     - +0.44
     - +0.52 at 0.4 V
     - 410
     - +0.38
     - +0.56 at 0.3 V
     - 677
     - +0.59
     - +0.61 at 0.5 V
   * - 63
     - 652
     - +0.88
     - +0.90 at 0.5 V
     - 514
     - +0.81
     - -1.42 at 0.9 V
     - 848
     - +1.07
     - +1.07 at 0.6 V

With EN low the pump draws the ladder current alone (39.7 uA at
tt_1v20_25c) and puts at most 1.1 nA into VCP between 0.25 and 0.95 V
(11 nA at ss_1v14_125c). These figures predate the device that holds vbp at
VDD while EN is low; with it, benches/cp_current.sp gives at most 0.72 nA at
tt_1v20_25c over codes 25 to 63, and bench pump gives 2.6 pA at ss and -40 C.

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
     - -54.0
     - -5.4
     - +2.2
     - +10.0
     - +58.8
     - -5.6
   * - tt_1v20_25c
     - 0.6
     - -60.7
     - -6.9
     - +1.6
     - +10.4
     - +66.3
     - -3.7
   * - tt_1v20_25c
     - 0.9
     - -53.7
     - -6.4
     - +1.3
     - +9.4
     - +61.4
     - -3.2
   * - ss_1v14_125c
     - 0.3
     - -42.3
     - -3.2
     - +2.9
     - +9.1
     - +48.8
     - -9.4
   * - ss_1v14_125c
     - 0.6
     - -46.8
     - -4.3
     - +2.3
     - +9.2
     - +53.4
     - -7.0
   * - ss_1v14_125c
     - 0.9
     - -39.4
     - -2.7
     - +3.2
     - +9.4
     - +49.6
     - -10.7
   * - ff_1v26_m40c
     - 0.3
     - -69.5
     - -7.3
     - +2.4
     - +12.4
     - +73.6
     - -4.8
   * - ff_1v26_m40c
     - 0.6
     - -79.2
     - -9.3
     - +1.7
     - +13.2
     - +84.9
     - -3.0
   * - ff_1v26_m40c
     - 0.9
     - -72.4
     - -9.0
     - +1.2
     - +12.1
     - +80.9
     - -2.3

The zero crossing stays within 11 ps from 0.3 to 0.9 V at every corner, and
the charge slope over +/-155 ps is 363 to 410 uA at tt_1v20_25c against a DC
current of 407 uA.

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
     - +6.66
     - -3.72
     - +10.95
   * - net charge per cycle, first 10 cycles (fC)
     - +6.06
     - -3.23
     - +10.06
   * - VCP drift per cycle (uV)
     - +442
     - -247
     - +742
   * - VCP ripple, peak to peak (mV)
     - 50.9
     - 43.5
     - 59.6
   * - VTUNE ripple, peak to peak (mV)
     - 23.7
     - 16.7
     - 30.3
   * - dummy node ripple, peak to peak (mV)
     - 5.1
     - 3.6
     - 6.3
   * - pump supply power (uW)
     - 780
     - 611
     - 1021
   * - pump current at VDD/2, code 39 (uA)
     - 407.3
     - 321.1
     - 529.9
   * - static offset, net charge over current (ps)
     - -16.3
     - +11.6
     - -20.7

These offsets are larger than the zero crossings of the charge bench, because
the pulses here are ideal and coincident and VCP carries the filter ripple.
During the pulse VCP falls by about 40 mV while the dummy stays at the mean
of VCP, and when the pairs switch back, their overlap sends the current
toward the lower of the two nodes. A copy of the pump with an ideal follower
on the dummy gives +5.2 fC at tt_1v20_25c. The loop model takes its offset
from a pulse bench of its own.

Current in pulses
~~~~~~~~~~~~~~~~~

Charge per cycle against edge error with the real pfd and the pump driving
the loop filter itself, every filter node started at VDD/2, expressed as the
current that the extra width of UP or DN delivers, from the points at -100,
0 and +100 ps (benches/cp_efficiency.sp, schematic). The ratio is that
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
     - 268
     - 267
     - 0.66
     - 0.66
   * - tt_1v20_25c
     - 63
     - 376
     - 374
     - 0.57
     - 0.58
   * - ss_1v14_125c
     - 39
     - 217
     - 211
     - 0.68
     - 0.66
   * - ss_1v14_125c
     - 63
     - 312
     - 298
     - 0.60
     - 0.58
   * - ff_1v26_m40c
     - 39
     - 313
     - 341
     - 0.59
     - 0.64
   * - ff_1v26_m40c
     - 63
     - 427
     - 471
     - 0.50
     - 0.56

With VCP held on 1 nF the same pulses deliver the DC current. With the real
filter VCP rises by tens of millivolts through C1 during the pulse. The
steering pairs work in triode, so the common node of each pair that is on
follows VCP, and the charge that moves it is returned to the dummy when the pair switches back, never reaching
the filter. Each switched node adds about 160 fF at code 39 (a 10 mV step of
VCP in a copy of benches/cp_current.sp, tt_1v20_25c), most of it the drains
of the DAC sources behind the closed bit switches, so the ratio falls as the
code rises. A copy of the pump with the bit-switch gates held at cascode
levels by ideal sources (0.30 and 0.90 V, diagnostic only) raised the ratio at
code 63 to 0.76 and 0.77 at tt_1v20_25c.

Forced VCP
~~~~~~~~~~

Deviation of VCP from its tap in mV with FRC asserted and UP and DN toggling
at 200 MHz with unequal widths, code 39, from 20 to 80 ns (benches/cp_force.sp,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - FSEL 00
     - FSEL 01
     - FSEL 10
   * - tt_1v20_25c
     - -0.05 to +0.04
     - -0.05 to +0.04
     - -0.05 to +0.04
   * - ss_1v14_125c
     - -0.01 to +0.07
     - -0.01 to +0.07
     - -0.02 to +0.05
   * - ff_1v26_m40c
     - -0.06 to +0.05
     - -0.06 to +0.05
     - -0.06 to +0.04

Start-up
~~~~~~~~

Time in ns from EN rising until vbp and vbn are within 1 mV of their final
values and the dummy is within 1 mV of its final offset from VCP, with VCP
forced to VDD/2 through the filter, code 39 and UP and DN idle
(benches/cp_start.sp, schematic). The pump is ready when the last of the
three has settled.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21

   * - Corner
     - vbp
     - vbn
     - dummy
   * - tt_1v20_25c
     - 976
     - 814
     - 1044
   * - ss_1v14_125c
     - 1069
     - 886
     - 1158
   * - ff_1v26_m40c
     - 812
     - 686
     - 864

vbp is held at VDD while EN is low, because at ss and -40 C it otherwise
floated on leakage (doc/failures/crossing-cp-ss_1v14_m40c.md), so the
replica loop starts from the rail. Before that device the pump was ready
after 584, 614 and 574 ns. It is parked for the first 30 us of calibration
in either case.

While the replica loop settles, the up and down currents parked in the dummy
differ by hundreds of microamperes, so the dummy swings by several hundred
millivolts before it settles, and its swing couples into vbp and vbn through
the DAC.
