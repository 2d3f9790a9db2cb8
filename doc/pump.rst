Charge pump
===========

The pump (spice/cp.sp) is a current-steering design with a 6-bit current DAC
of nominally 10 uA units. The down sources are mirrored from a reference of
VDD/8 across two units of the rppd ratio ladder, so the pump current follows
VDD over a resistor of the filter's kind. The up sources are set by a replica
branch of two up and two down units, whose amplifier holds the replica node at
VCP. The amplifier sees VCP through a low pass of about 1 us (250 kohm and
4 pF), so it follows the settled control voltage and not the ripple of each
pulse. While UP or DN is low, its current is steered into a dummy node of 2 pF,
which a complementary unity-gain buffer holds at VCP. The steering gates are
cross-coupled latches, so the PMOS pair only overlaps low and the NMOS pair
only overlaps high, and the common source nodes never float.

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
from the oscillator gain, and the trimmed code lies between about 25 and 50.

The design target is an up to down match within 1.5% at the operating point
(VCP at VDD/2 after the trim), which keeps the static offset under 10 ps with
the pfd reset overlap of 0.41 ns (0.64 ns slow).

Results
-------

Every figure below is a schematic simulation of the pump, from
``python3 -m loop.bench benches/NAME.sp --corner CORNER`` at the corner named in
the table. The IBCP bias is an ideal 20 uA into a diode, and UP and DN come
through kit inverters or the real pfd. Mismatch is (up - down) over the mean
of the two.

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
     - 381.9
     - 377.0
     - +1.29
     - 305.7
     - 302.5
     - +1.07
     - 495.9
     - 480.5
     - +3.17
   * - 0.4
     - 392.6
     - 391.1
     - +0.37
     - 313.2
     - 312.3
     - +0.29
     - 504.8
     - 500.5
     - +0.86
   * - 0.5
     - 401.9
     - 401.5
     - +0.11
     - 318.6
     - 318.7
     - -0.01
     - 518.0
     - 516.4
     - +0.31
   * - 0.6
     - 406.7
     - 407.2
     - -0.12
     - 321.0
     - 321.7
     - -0.20
     - 527.8
     - 527.3
     - +0.10
   * - 0.7
     - 408.6
     - 409.5
     - -0.21
     - 322.1
     - 322.9
     - -0.25
     - 532.4
     - 532.6
     - -0.05
   * - 0.8
     - 409.5
     - 410.4
     - -0.24
     - 322.5
     - 323.5
     - -0.32
     - 534.1
     - 534.7
     - -0.10
   * - 0.9
     - 409.5
     - 411.1
     - -0.39
     - 320.9
     - 324.0
     - -0.99
     - 534.7
     - 535.7
     - -0.18
   * - VDD/2
     - 406.7
     - 407.2
     - -0.12
     - 320.5
     - 321.1
     - -0.16
     - 529.7
     - 529.4
     - +0.05

Mean current in uA and mismatch in percent at VDD/2 for codes across the trim
range, with the largest mismatch between 0.3 and 0.9 V (benches/cp_current.sp,
schematic, same three corners). The match at the operating point is within
0.66% at every corner and code. Outside it the mismatch grows toward 0.3 V,
where the replica amplifier runs on its PMOS half alone, and reaches 3.4% at
ff_1v26_m40c.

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
     - 262
     - -0.64
     - +1.02 at 0.3 V
     - 207
     - -0.66
     - +0.74 at 0.3 V
     - 341
     - -0.51
     - +2.88 at 0.3 V
   * - 35
     - 366
     - -0.27
     - +1.21 at 0.3 V
     - 288
     - -0.30
     - +0.97 at 0.3 V
     - 476
     - -0.11
     - +3.09 at 0.3 V
   * - 39
     - 407
     - -0.12
     - +1.29 at 0.3 V
     - 321
     - -0.16
     - +1.07 at 0.3 V
     - 530
     - +0.05
     - +3.17 at 0.3 V
   * - 50
     - 520
     - +0.27
     - +1.51 at 0.3 V
     - 410
     - +0.21
     - -1.51 at 0.9 V
     - 676
     - +0.47
     - +3.40 at 0.3 V

Charge per cycle against phase offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Net charge into VCP in fC over one reference cycle, with the real pfd driven
at 200 MHz through 50 ohm and FDIV late by the offset, VCP held on 1 nF, at
code 39 (benches/cp_charge.sp, schematic, at each corner named). The second
cycle after the first reference edge is measured. The zero crossing is the
offset at which the charge is zero, from the points at -20, 0 and +20 ps, and
is the static offset that the pump and pfd would give a loop locked at that
VCP.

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
     - -38.1
     - +6.4
     - +13.3
     - +20.5
     - +62.8
     - -37.6
   * - tt_1v20_25c
     - 0.6
     - -57.2
     - -7.1
     - +0.9
     - +9.3
     - +62.7
     - -2.3
   * - tt_1v20_25c
     - 0.9
     - -46.9
     - -14.3
     - -8.8
     - -2.9
     - +38.3
     - +31.0
   * - ss_1v14_125c
     - 0.3
     - -29.0
     - +6.9
     - +12.5
     - +18.2
     - +53.6
     - -44.2
   * - ss_1v14_125c
     - 0.6
     - -44.7
     - -5.2
     - +1.1
     - +7.5
     - +49.7
     - -3.4
   * - ss_1v14_125c
     - 0.9
     - -43.6
     - -18.0
     - -13.9
     - -9.5
     - +20.4
     - +65.1
   * - ff_1v26_m40c
     - 0.3
     - -39.3
     - +16.9
     - +25.7
     - +35.0
     - +88.1
     - -56.8
   * - ff_1v26_m40c
     - 0.6
     - -72.9
     - -8.3
     - +2.0
     - +12.9
     - +81.1
     - -3.8
   * - ff_1v26_m40c
     - 0.9
     - -55.7
     - -11.7
     - -4.1
     - +4.1
     - +61.9
     - +10.5

Near 0.6 V the slope for small offsets is close to the DC current (408 uA
against 407 uA at tt_1v20_25c), and the zero crossing is within 4 ps at every
corner. Toward either end of the range the charge at zero offset grows and the
slope falls, which the section on the range ends explains.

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
     - +5.32
     - -3.33
     - +9.05
   * - net charge per cycle, first 10 cycles (fC)
     - +5.21
     - -3.15
     - +8.85
   * - VCP drift per cycle (uV)
     - +349
     - -211
     - +594
   * - VCP ripple, peak to peak (mV)
     - 52.2
     - 44.6
     - 61.0
   * - VTUNE ripple, peak to peak (mV)
     - 24.0
     - 17.0
     - 30.6
   * - dummy node ripple, peak to peak (mV)
     - 21.0
     - 15.2
     - 25.1
   * - pump supply power (uW)
     - 737
     - 569
     - 974
   * - pump current at VDD/2, code 39 (uA)
     - 407.0
     - 320.8
     - 529.5
   * - static offset, net charge over current (ps)
     - -13.1
     - +10.4
     - -17.1

These offsets are larger than the zero crossings of the pfd bench at 0.6 V,
because the pulses here are ideal and coincident and VCP carries the filter
ripple, which the dummy buffer follows only in part. They are for the record,
and the loop model takes its offset from a pulse bench of its own.

Range ends
----------

At either end of the tuning range one steering pair works in triode, so its
common source node follows whichever node it is steered to. The dummy buffer
holds the dummy 10.9 mV above VCP at 0.3 V and 16.5 mV below it at 0.9 V
(tt_1v20_25c), and each switching event then moves about 0.8 pF of DAC and
switch capacitance by that difference, once a cycle and always from VCP. This
is the source of the VCP dependence in the charge table. A loop that locks
near VDD/2 after the trim is not affected, but the static offset grows after
temperature drift moves the lock point toward 0.3 or 0.9 V. The buffer must
track VCP within about 1 mV over the range to remove it, and that change is
still open (doc/failures/cp-dummy-tracking.md).
