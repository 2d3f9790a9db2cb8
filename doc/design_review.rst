Design review
=============

The plan was reviewed before design work by readers who had no part in it,
working concrete cases through the requirements and the plan. Each case below
is kept with its fix and the test or run that covers it. Cases marked open
have no covering run yet, and each has its row or item in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Filter poles placed without C1 and C3 in parallel gave a 9.6 MHz
       bandwidth with 1.82 dB peaking at typical, over 2 dB with the fast
       filter corner.
     - blocks peaking
     - Filter sized from the whole network (R2 15 kohm, C2 16 pF, C1 0.6 pF,
       R3 5 kohm, C3 0.1 pF plus about 0.15 pF of varactor load).
     - ``make linear`` (closed-loop -3 dB point and peaking over RC x0.80 to
       x1.24, trim +/-15% and 0.5 ns delay) and ``make behavioural`` (loop
       with behavioural pfd, pump and oscillator around the kit filter).
       The linear loop gives 7.2 to 10.0 MHz and at most 1.24 dB over those
       spreads at 390 uA and 200 MHz/V. The behavioural bench settles from a
       200 ps step to 1.0 ps of deviation and 4.9 ps of offset after 600 ns.
       Rows bandwidth and peaking wait for the model.
   * - DR2
     - FDIV counts resolve 12.5 MHz, too coarse for the band search.
     - blocks lock time
     - fcount counts the 800 MHz TSPC output, four times finer.
     - open: fcount is built, and bench ``fcount_count`` reads 32 counts
       for a 40 ns gate at tt, ss and ff. The logic bench and the model's
       lock time are not built.
   * - DR3
     - The pump stays on while VTUNE is forced and pulls the forced node.
     - blocks bandwidth
     - Both pump currents go to the dummy branch while FRC is asserted.
     - cp bench ``cp_force``: FRC asserted, UP 1.5 ns and DN 0.5 ns at
       200 MHz into the filter. VCP stays within 0.07 mV of the forced value
       for FSEL 00, 01 and 10 at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c
       (schematic).
   * - DR4
     - A stopped reference or a change of bin leaves LOCK high.
     - risks logic bench
     - Watchdog in the FDIV domain and a return to band search.
     - open: logic bench cases.
   * - DR5
     - The oscillator swing was set wrong and the base-collector limit binds
       hot.
     - risks tuning at 125 C
     - Tail reference sums a constant-gm and a VBE/R current (bias block).
     - open: the osc bench with swing and VBC at three temperatures. The
       bias bench ``bias_dc`` gives IBVCO of 102.5, 101.4 and 102.3 uA at
       -40, 25 and 125 C (tt, 1.2 V, schematic). The first-cut oscillator
       bench ``vco_tran`` still reaches 0.434 V of VBC at band 0 and 0.9 V
       at -40 C and 1.14 V with a fixed bench reference.
   * - DR6
     - Reset overlap of kit flip-flops and unequal FDIV and REFCK edges
       give a static offset above the lock row.
     - blocks lock rows
     - Identical kit inverters drive both PFD clock pins, FDIV has its own
       buffer, pump currents matched within 1.5%.
     - pfd bench ``pfd_timing`` (reset overlap 417, 588 and 302 ps at tt,
       ss and ff, UP to UPB alignment within 2.1 ps), cp bench
       ``cp_current`` (up and down within 0.12% at code 39 and 0.6 V, 1.49%
       worst over 0.3 to 0.9 V at tt), and rows lock_typical and
       static_offset from bench loop, whose settling run reads 0.40 ps of
       deviation and 12.2 ps of offset at tt_1v20_25c.
   * - DR7
     - The gain trim measured the secant, not the local slope.
     - risks bandwidth
     - Gain measured at VDD/2 +/- VDD/8.
     - open: the logic and the model. Bench loop already fits the local
       slope at 0.45, 0.6 and 0.75 V.
   * - DR8
     - The whole transistor deck is too slow for one settling run.
     - blocks loop rows
     - Deck cost measured first, two-run form where a settling run would
       pass 30 minutes.
     - A 20 ns run of the whole transistor deck took 26.1 CPU s a simulated
       ns at typical, so bench loop runs in its two-run form with its minutes
       set to 90. CI prints its wall time.
   * - DR9
     - The release point after the gain measurement was misstated.
     - minor
     - VTUNE forced back to VDD/2 before release.
     - Settling run of bench loop starts from VTUNE = VDD/2. The logic and
       model's lock time are open.
   * - DR10
     - The strobe-path flip-flops' internal power was counted as the IP's.
     - minor
     - Load flip-flops on a supply of their own.
     - benches/lib/strobe_load.sp on VDDL in every bench; row power.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2.1
     - With a 32-cycle window a loop running 0.5% low reads the exact count
       in about two windows of three and never two wrong windows in a row,
       so LOCK would stay high below about 0.8% error.
     - risks logic bench
     - Lock detection compares the running Gray count with twice the LCLK
       count since lock, without restarting per window, and drops LOCK when
       the difference reaches two counts.
     - open: logic bench case with the oscillator 0.5% low.
   * - R2.2
     - A band chosen at one temperature extreme is frozen, and 0.3 V of
       control on either side covers only about 45 MHz of drift.
     - risks lock over temperature
     - A band chosen at either extreme must hold 6.2 and 6.4 GHz at the
       other with VTUNE inside 0.3 to 0.9 V.
     - open: the osc bench case at every corner. A first check at tt
       process with ``benches/vco_sweep.py`` met it both ways: band 47,
       nearest 6.4 GHz at -40 C, still reaches 6.4 GHz near 0.68 V at 125 C,
       and band 46, nearest at 125 C, reaches it near 0.56 V at -40 C.
   * - R2.3
     - The register bus is clocked by LCLK, which is not an IP port, and
       LCLK's phase against REF is set at power-up.
     - risks register writes
     - LCLK is a port of the IP, and the bus's setup, hold and output delay
       are specified against it.
     - open: the logic and its timing constraints.
   * - R2.4
     - With 32-cycle windows one count is 25 MHz, so the first search
       decisions can send the band three or more steps off.
     - risks lock over temperature
     - Every search window is at least 128 cycles.
     - open: logic bench at both reference bins over the start-phase
       classes.
   * - R2.5
     - The I/Q rows could pass on a schematic while the drawn divider
       misses them.
     - risks iq rows
     - iqdiv gets its own layout and an analog configuration with DRC, LVS
       and extraction, and rows iq_spacing and duty are taken from its
       extracted netlist, which also goes into the loop.
     - open: the iqdiv layout; both rows stay pending until then.
