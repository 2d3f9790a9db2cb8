Corner crossings
================

The signed-off corners pair slow transistors with the hot end and slow
passives (ss_1v14_125c) and fast transistors with the cold end and fast
passives (ff_1v26_m40c). The ranges of the specification also allow the
crossings below, and each block's shortest bench was run once at each of
them, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 10 10 16

   * - Case
     - Meaning
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
   * - ss_1v14_m40c
     - slow and cold
     - ss
     - 1.14 V
     - -40 C
     - wcs, wcs, wcs
   * - ff_1v14_125c
     - fast and hot at the low supply
     - ff
     - 1.14 V
     - 125 C
     - bcs, bcs, bcs
   * - ss_1v14_125c_rc_bcs
     - slow transistors, fast passives
     - ss
     - 1.14 V
     - 125 C
     - bcs, bcs, wcs
   * - ff_1v26_m40c_rc_wcs
     - fast transistors, slow passives
     - ff
     - 1.26 V
     - -40 C
     - wcs, wcs, bcs

The run is ``make crossings`` (``python3 -m crossings.run --workers 4``) at
commit 09d9f72, with no uncommitted change in spice/, benches/, osc/, iq/ or
layout/ at its start or end. It took 4924 s and 145.5 CPU minutes on four
workers, one ngspice thread each, and its output is kept in
build/crossings/crossings.log. An earlier run of the same command was stopped
after 28 minutes, when the criterion for the disabled bias outputs was
changed from 100 nA to 1% of the running value, and none of its figures is
used here.

Benches and criteria
--------------------

The plain decks run through the kit's corner libraries with the schematic
blocks. The oscillator and the drawn iqdiv are run by ``signoff sim`` on
private copies of signoff/topquadclock.toml and signoff/iqdiv.toml with the
four cases added as corners, at the case's own temperature only
(``--at temp=T``), so every row of bench osc and bench iqdiv is judged by
signoff itself. A bench that does not run, or a figure that is not printed,
counts as a failure.

.. list-table::
   :header-rows: 1
   :widths: 10 18 72

   * - Block
     - Bench
     - Criterion
   * - refbuf
     - refbuf_delay.sp
     - REFCK follows both REF edges within 0 to 500 ps, two successive LCLK
       periods are 10 ns within 10 ps, LCLK is high for 4.5 to 5.5 ns and
       reaches within 10% of each rail
   * - pfd
     - pfd_timing.sp
     - with the inputs in phase, UP and DN reach 80% of VDD with a reset
       overlap above 0 and at most 640 ps (the slow overlap that the pump's
       offset budget was worked with), UP to DN skew and every complementary
       alignment within 5 ps
   * - cp
     - cp_current.sp
     - up and down within 1.5% over VCP 0.3 to 0.9 V and at VDD/2 for codes
       25, 35, 39 and 50 (the trim range), code 63 printed only
   * - cp
     - cp_force.sp
     - VCP and VTUNE within 5 mV of the forced tap for FSEL 00, 01 and 10
   * - bias
     - bias_dc.sp
     - at the case's temperature and supply every output between half and
       twice its nominal 20, 100, 25 and 100 uA (a working core, the
       absolute levels being judged through bench osc and bench iqdiv, which
       run the bias block at the case)
   * - bias
     - bias_startup.sp
     - IBVCO within 1% of its final value within 500 ns of the supply ramp
       and of EN rising, every output with EN low below 1% of its running
       value, IBVCO after re-enable within 1% of the first start
   * - lpf
     - .ac of the filter alone, fitted as bench model fits it
     - fit within 5%, and R2C2, R2C1 and R3C3 within x0.80 to x1.24 of the
       typical corner's fit, the spread over which the bandwidth and
       peaking rows were shown to hold with the trim
   * - vco
     - bench osc
     - rows tuning_low, tuning_high, band_overlap, osc_tail_headroom,
       osc_base_collector, osc_gain_spread and osc_band_drift met
   * - iqdiv
     - bench iqdiv
     - row iqdiv_spacing met
   * - div2
     - div2_divide.sp
     - output at 1.6 GHz within 0.1%
   * - tspc
     - tspc_divide.sp
     - output at 800 MHz and its div4 load at 200 MHz, each within 0.1%
   * - div4
     - div4_divide.sp
     - FDIV at 200 MHz within 0.1% with a duty cycle of 45 to 55%, FDIVL
       edges present
   * - fcount
     - fcount_count.sp
     - every bit within 10% of a rail, a count of 32 for the 40 ns gate and
       0 after clear

Results
-------

Every figure is from the schematic blocks except where the last column says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 28

   * - Bench
     - ss_1v14_m40c
     - ff_1v14_125c
     - ss_1v14_125c_rc_bcs
     - ff_1v26_m40c_rc_wcs
     - Figure
   * - refbuf_delay
     - pass, 100/114 ps
     - pass, 73/77 ps
     - pass, 104/115 ps
     - pass, 60/65 ps
     - REF to REFCK rise/fall, LCLK at 10.0000 ns in all
   * - pfd_timing
     - pass, 573.0 ps, 3.64 ps
     - pass, 384.7 ps, 1.64 ps
     - pass, 588.5 ps, 2.13 ps
     - pass, 302.3 ps, 0.37 ps
     - reset overlap, worst alignment
   * - cp_current
     - FAIL, did not run; after the mend pass, -0.74% (25, 0.57 V)
     - FAIL, +1.58% (25, 0.9 V); after the mend pass, +1.14% (25, 0.9 V)
     - pass, +1.28% (25, 0.9 V)
     - pass, -0.58% (25, 0.8 V)
     - worst mismatch (code, VCP)
   * - cp_force
     - pass, -0.041 mV
     - pass, +0.075 mV
     - pass, +0.067 mV
     - pass, -0.049 mV
     - worst VCP deviation
   * - bias_dc
     - pass, 14.3/64.7/22.4
     - pass, 37.0/165.5/35.9
     - pass, 34.3/155.6/34.0
     - pass, 16.8/74.5/24.4
     - IBCP/IBCML/IBVCO in uA
   * - bias_startup
     - pass, 250 ns, 0.000%
     - pass, 122 ns, 0.43%
     - pass, 144 ns, 0.04%
     - pass, 15 ns, 0.001%
     - settling after EN, largest output with EN low
   * - lpf
     - pass, x1.198
     - pass, x0.827
     - pass, x0.827
     - pass, x1.198
     - R2C2 against typical (R2C1 and R3C3 within 0.003 of it)
   * - osc
     - pass, 5.525/6.537, 0.146, 0.264, 2.16, 185
     - pass, 6.079/7.088, 0.249, 0.335, 1.34, 192
     - pass, 6.047/7.043, 0.159, 0.154, 1.39, 128
     - pass, 5.541/6.553, 0.232, 0.294, 1.53, 175
     - lowest/highest GHz, tail V, VBC V, gain spread, drift margin mV
       (schematic oscillator, extracted iqdiv)
   * - iqdiv
     - pass, 90.385
     - pass, 89.726
     - pass, 89.865
     - pass, 90.412
     - worst spacing in degrees (extracted iqdiv)
   * - div2_divide
     - pass, 1599.999
     - pass, 1599.998
     - pass, 1600.001
     - pass, 1599.983
     - output MHz
   * - tspc_divide
     - pass, 799.982
     - pass, 799.975
     - pass, 799.983
     - pass, 799.910
     - output MHz, FDIV 200.00 MHz in all
   * - div4_divide
     - pass, 48.79%
     - pass, 49.47%
     - pass, 48.92%
     - pass, 49.48%
     - FDIV duty, FDIV 200.000 MHz in all
   * - fcount_count
     - pass, 32
     - pass, 32
     - pass, 32
     - pass, 32
     - count, 0 after clear in all

Failures
--------

Two of the 52 bench runs failed, both on the pump. At ss_1v14_m40c
benches/cp_current.sp did not run, because the pump with EN low leaves vbp,
the gate of its up sources, driven by nothing, and at -40 C the leakage that
sets it gives ngspice no operating point (doc/failures/crossing-cp-ss_1v14_m40c.md).
spice/cp.sp now holds vbp at VDD through a 0.5 um PMOS while EN is low. With
it, ``python3 -m crossings.run --case ss_1v14_m40c --block cp`` passed
cp_current with a worst mismatch of -0.74% (code 25, 0.57 V) and cp_force
with -0.041 mV, and cp_current at tt_1v20_25c gave the figures of
doc/pump.rst to the last digit. The case is kept as rows pump_match_cold
and pump_disabled_cold of signoff/topquadclock.toml (bench ``pump``,
benches/cp_match.sp, at ss_1v14_125c moved to -40 C), which read 0.87% over
codes 25 to 63 and 2.6 pA in ``signoff sim`` (schematic).

At ff_1v14_125c the up current rises at 0.9 V, since the up sources keep
only 0.17 to 0.19 V and the replica amplifier's NMOS input pair leaves
saturation, which puts the replica node 9.8 mV above VCP
(doc/failures/crossing-cp-ff_1v14_125c.md). A private copy with that pair at
1 um by 2 um is now in spice/cp.sp, together with the pump's new steering
and force ladder. With it ``python3 -m crossings.run --case ff_1v14_125c
--block cp`` passed, cp_current with +1.14% at code 25 and 0.9 V and
cp_force with +1.33 mV, and the replica loop keeps 66 degrees or more of
phase margin at the corners and both crossings (schematic; the note gives
the runs). The other cases were not run again with the new pump.
ss_1v14_125c_rc_bcs passes with +1.28% at code 25 and
0.9 V, by the same up-source headroom, and code 63 gives -2.99% there.

Not run
-------

Benches loop, model, spur and iq were not run at the crossings. The block
decks keep their own ideal bias currents (for example 100 uA into div2 and
20 uA into the pump), so the shift of the bias outputs at a case (64.7 to
165.5 uA on IBCML) reaches the dividers and the pump only through bench osc
and bench iqdiv, which run the bias block itself. bias_dc sweeps its own
temperatures and supplies, and only its row at the case's temperature and
supply is judged.
