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
       Bench ``model`` rows bandwidth and peaking, after the logic's trim at
       every corner and both bins: 7.27 to 8.14 MHz and at most 1.26 dB
       (model fitted from the schematic blocks, clean-clone run of 50b5d94).
   * - DR2
     - FDIV counts resolve 12.5 MHz, too coarse for the band search.
     - blocks lock time
     - fcount counts the 800 MHz TSPC output, four times finer.
     - Bench ``fcount_count`` reads 32 counts for a 40 ns gate at tt, ss
       and ff (schematic). The band search of the logic bench ends on the
       band that the model's tank predicts in every parameter set at both
       reference bins, and bench ``model`` row lock_time gives 35.1 and
       35.9 us at tt_1v20_25c and at most 36.24 us at ff (model, logic in
       Icarus, clean-clone run of 50b5d94).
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
     - Logic bench cases reference_stopped (LOCK falls 100 ns after REF
       stops) and bin_change (relock from band 41 to 69 in 36.3 us), model
       around the tt fit.
   * - DR5
     - The oscillator swing was set wrong and the base-collector limit binds
       hot.
     - risks tuning at 125 C
     - Tail reference sums a constant-gm and a VBE/R current (bias block).
     - Bench ``osc`` rows osc_tail_headroom and osc_base_collector at
       every corner and -40, 25 and 125 C (least tail VDS 0.1456 V, largest
       VBC 0.350 V, schematic, clean-clone run of 50b5d94). The bias bench ``bias_dc`` gives IBVCO of
       25.9, 27.6 and 31.3 uA at -40, 25 and 125 C (tt, 1.2 V, schematic,
       ``make bench DECK=benches/bias_dc.sp`` with the vco tail at 75 times
       IBVCO), where IBCML, a constant-gm output alone, reads 78.8, 101.1
       and 143.0 uA.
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
       static_offset from bench loop, whose settling runs read 10.80, 12.38
       and 17.04 ps of offset at tt, ss and ff (schematic pump around the
       fitted oscillator, clean-clone run of 50b5d94).
   * - DR7
     - The gain trim measured the secant, not the local slope.
     - risks bandwidth
     - Gain measured at VDD/2 +/- VDD/8.
     - The logic counts at 3VDD/8 and 5VDD/8 after the forced node has
       settled, and bench ``model`` prints the trimmed bandwidth at the
       lock point (7.95 and 7.41 MHz at tt_1v20_25c, model, clean-clone run of 50b5d94). Bench loop
       fits the local slope at 0.45, 0.6 and 0.75 V.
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
     - The logic forces the middle tap before it releases FRC, and the
       settling run of bench loop starts from VTUNE = VDD/2. Row lock_time
       from bench ``model``.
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
     - Logic bench case drift_low: with the oscillator made 0.5% low after
       lock, LOCK falls 1.51 us later and the search restarts (model around
       the tt fit). The planted fault logic_lock_window, which restarts the
       comparison every window, is caught by row logic_bench.
   * - R2.2
     - A band chosen at one temperature extreme is frozen, and 0.3 V of
       control on either side covers only about 45 MHz of drift.
     - risks lock over temperature
     - A band chosen at either extreme must hold 6.2 and 6.4 GHz at the
       other with VTUNE inside 0.3 to 0.9 V.
     - Bench ``osc`` row osc_band_drift at every corner, both ways between
       -40 and 125 C: the least distance of the lock voltage from 0.3 or
       0.9 V is 133.4 mV (schematic, clean-clone run of 50b5d94).
   * - R2.3
     - The register bus is clocked by LCLK, which is not an IP port, and
       LCLK's phase against REF is set at power-up.
     - risks register writes
     - LCLK is a port of the IP, and the bus's setup, hold and output delay
       are specified against it.
     - Bench ``flow`` times the routed logic against flow/constraint.sdc,
       which states the bus against LCLK: 3.5 ns setup and 0 ns hold for
       REG_ADDR, REG_WDATA and REG_WE, and REG_RDATA valid 0.2 to 2.5 ns
       after the rising edge. Rows logic_setup and logic_hold hold them at
       the kit's slow and fast Liberty corners with a 5% derate (0.5172 and
       0.1013 ns of worst slack, routed logic). The datasheet states the
       same figures.
   * - R2.4
     - With 32-cycle windows one count is 25 MHz, so the first search
       decisions can send the band three or more steps off.
     - risks lock over temperature
     - Every search window is at least 128 cycles.
     - The first five search windows are 128 LCLK cycles and the last two
       256 (rtl/calibration.sv). The logic bench locks at both reference bins
       in every parameter set, and the search ends on the predicted band.
   * - R2.5
     - The I/Q rows could pass on a schematic while the drawn divider
       misses them.
     - risks iq rows
     - iqdiv gets its own layout and an analog configuration with DRC, LVS
       and extraction, and rows iq_spacing and duty are taken from its
       extracted netlist, which also goes into the loop.
     - layout/iqdiv.py draws the block (DRC and LVS clean through
       signoff/iqdiv.toml), and its extracted netlist runs in every bench of
       signoff/topquadclock.toml. Bench ``iqdiv`` holds row iqdiv_spacing on
       the extracted block alone (90.20 to 90.53 degrees at -40 and 125 C,
       clean-clone run of 50b5d94), and bench ``iq``
       judges iq_spacing and duty on it with 30 mismatch samples a corner.
       The drawn divider misses iq_spacing through mismatch, which the
       schematic without mismatch never showed; both rows stand in
       signoff/pending with their figures and attempts.

Review of the first loop
------------------------

The first transistor loop was read as netlists and waveforms, and the
oscillator bench and the settling run of bench ``loop`` were run outside CI
at the corners and at the slow and cold crossing. The revised plan was then
read once more against the linear loop. The cases below changed the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - div2 (one load resistor 25 ohm high) and iqdiv (one load resistor 2%
       long) were unbalanced on purpose so that a noiseless run would leave
       the balanced point, which put a systematic phase and duty error into
       the quadrature path.
     - risks iq rows
     - Both latches symmetric. Every bench and loop deck that holds a div2
       or an iqdiv starts the latches from an .ic on their outputs.
     - ``iqdiv_quadrature`` at tt, ss and ff: 89.99, 89.98 and 90.00 degrees
       (was 89.98, 90.09, 89.91), and ``div2_divide``: differential duty
       50.01 to 50.03% (was 49.75 to 49.78%), schematic. Rows iq_spacing
       and duty wait for the drawn divider.
   * - L2
     - With the bases a fixed 0.17 V below VDD the oscillator's tail sat at
       0.080 to 0.086 V at ss, -40 C and 1.14 V, so it was in triode.
     - risks swing and jitter at slow and cold
     - The bases are biased from a half-circuit replica (a diode-connected
       npn13G2 over a scaled copy of the tail), so VB follows VBE plus the
       tail's drain voltage.
     - Bench ``osc`` rows osc_tail_headroom (least tail VDS 0.1456 V at ss,
       -40 C) and osc_base_collector (largest VBC 0.350 V at ff, -40 C) at
       every corner and temperature, schematic, clean-clone run of 50b5d94.
   * - L3
     - The varactor's gain fell from 278 to 28 MHz/V between 0.5 and 0.9 V at
       ss and -40 C, and spanned 65 to 251 MHz/V at tt, so drift after
       calibration moved the bandwidth with the local gain.
     - risks bandwidth after drift
     - Four varactor slices whose gates sit at staggered taps above a
       replica threshold.
     - Bench ``osc`` row osc_gain_spread over the bands in use for 6.2 and
       6.4 GHz: at most 2.16 (ss, -40 C), and at most 1.30 over the drift
       span that the oscillator bench finds, schematic. ``make model-drift``
       prints the bandwidth at both ends of the drift, outside CI; bench
       ``model`` printed it in the clean-clone run of 97520ef (extracted
       iqdiv): 6.81 to 9.20 MHz, peaking at most 1.39 dB (model).
   * - L4
     - At ff the lowest frequency was 6.138 to 6.142 GHz, within 12 MHz of the
       6.15 GHz row.
     - risks tuning_low
     - The bank is 1.06 times wider and re-centred.
     - Bench ``osc`` rows tuning_low and tuning_high, with the margin printed:
       at least 10.2 steps below 6.15 GHz (ff, -40 C) and 5.9 steps above
       6.45 GHz (ss, 125 C), clean-clone run of 50b5d94. The recorded sweep of every band
       (doc/oscillator_bands.rst) gives the least overlap as 1251% of a step.
   * - L5
     - The transistor run cost about 50 CPU minutes a corner at 16 cycles,
       which a 2-core CI machine with 120 minutes cannot carry.
     - risks every landing
     - Ten reference cycles after release, a shorter start-up, and the
       whole of CI within 150 CPU minutes on the developers' machine (180
       until a second host measured a third more).
     - Bench ``loop`` prints its own CPU time (21.4 to 24.0 CPU minutes a
       corner, 11.6 to 14.1 of them in the transistor run, clean-clone run of 50b5d94), and .ci/run
       prints the wall time and the CPU minutes of the whole run.
   * - L6
     - cp_charge had never finished, cp_pulse had not been rerun after the
       pump change, and the up and down currents were matched at tt only.
     - risks spur and static offset
     - The pump benches rerun at three corners. They found the dummy buffer
       off VCP by up to 16.5 mV at the range ends, which gave static offsets
       up to 65 ps there, and the buffer and replica amplifier were rebuilt.
     - ``cp_current``, ``cp_charge``, ``cp_dummy``, ``cp_pulse`` and
       ``cp_force`` at tt, ss and ff, recorded in doc/pump.rst. The model and
       the spur bench measure the currents against VCP at their own corner.
   * - L7
     - Sweeping every band in CI would have taken about 330 CPU minutes.
     - risks every landing
     - Bench ``osc`` measures the bank ends, the bands in use and the MSB
       join (18 to 22 points a temperature). The sweep of every band is
       ``make osc-sweep``, recorded in doc/oscillator_bands.rst.
     - .ci/run CPU minutes. With bench iq and the extracted iqdiv in every
       bench, CI first took 190.5 CPU minutes (217.7 on a shared machine);
       after the changes in doc/failures/ci-cpu-iq-bench.md the clean-clone
       run of b6fdaa5 took 174.4 and one of 4ed1f59, with the same benches,
       189.4, both over the 150 now required. With benches flow and pump
       added, the clean-clone run of 50b5d94 took 187.5 CPU minutes and 2499 s.
       Open (ci-cpu-budget in signoff/pending).
   * - L8
     - A ten-cycle transistor run started off lock cannot show the ratio,
       because a 15.6 ps move of the edge error over ten cycles is already a
       ratio error of 0.01.
     - blocks ratio rows
     - The transistor run starts with VTUNE, VCP and the C2 node at the
       fitted lock voltage and a small applied phase step. The model's
       prediction of the move is printed beside the run.
     - Bench ``loop`` rows ratio_typical, ratio_corners and correction at
       every corner: ratio 31.9993, 31.9947 and 31.9962 at tt, ss and ff,
       with the first edge +1.0, +2.1 and -0.2 ps from each deck's own lock
       point and the edge error moving by 2.87, 8.36 and 6.55 ps over the
       ten cycles (schematic, whole deck, clean-clone run of 50b5d94). The model's
       move is printed beside each run (-4.51, -0.98 and -1.37 ps in that
       run, against the transistors' own).
   * - L9
     - The first filter set reached 10.01 MHz at RC x0.80 with a +15% trim
       error, and the trim itself errs by about 8%. A forced step moves C2
       only through R2, with a time constant near 0.37 us.
     - blocks bandwidth
     - The trim constant centres the trimmed loop near 7.6 MHz. The logic
       waits 185 LCLK cycles (five time constants) after every change of
       the forced tap before it counts or releases.
     - Bench ``model`` rows bandwidth and peaking at both reference bins:
       7.27 to 8.14 MHz and at most 1.26 dB over the three corners with
       K = 3300 (model fitted from the schematic blocks, clean-clone run of 50b5d94), and the order
       checks of the logic bench. The pump delivers only 0.56 to 0.64 of its
       DC current in the loop's pulses (doc/failures/cp-pulse-efficiency.md),
       so the trim codes reach 54 to 62 of 63 in the logic bench; the trim
       constant absorbs the loss, and a pump that delivers its DC current
       in pulses stays a design item.
   * - L10
     - A logic bench with no corner gets only the typical corner, so it
       could not close its loops around each corner's fit.
     - blocks lock_time and logic_bench as planned
     - Bench ``model`` runs the logic around each corner's own fit for the
       lock time. The logic bench runs around the parameter sets in
       tests/cases, fitted at tt, ss and ff, and two that lie beyond them
       in band position and oscillator gain (P8).
     - Rows lock_time and logic_bench.

Review of the corners and the drawn divider
-------------------------------------------

The second review read the changed netlists, the sign-off configurations and
the pending list, reran CI on a clean clone, and ran cases outside CI: the
logic around the model with the reference changed, stopped or glitched during
the search, and the settling run at ss, 1.14 V and -40 C on the band chosen at
125 C. A reading of the revised plan added N1 to N5. None of these cases has a
covering run in the design yet. Each stands open with the pending item named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - I/Q spacing spreads 3.1 to 3.3 degrees (one sigma) over 30 mismatch
       samples at tt and ff on the extracted divider. The buffers' three
       inverter stages, whose first stages have one or two fingers, carry
       most of it.
     - blocks iq_spacing
     - A mismatch budget for the quadrature path (0.30 degree divider,
       0.10 CML stages, 0.28 CMOS conversion, 0.43 root sum, 0.15
       systematic), and a structure chosen against it from a breakdown
       bench.
     - open: review-quadrature and row iq_spacing in signoff/pending.
   * - M2
     - At ss_1v14_125c one sample of 30 skips a cycle and the others spread
       71 to 116 degrees and 37 to 56% duty, because the drawn wiring halved
       the latch swing.
     - blocks iq_spacing and duty at ss
     - Latch swing at least twice the worst latch offset at ss and 125 C on
       the extracted netlist.
     - open: review-quadrature and rows iq_spacing and duty in
       signoff/pending.
   * - M3
     - A change from 200 to 193.75 MHz during the band search ends on band
       47 against 69 and locks only 76 us later.
     - blocks lock_time
     - A verifying count at the chosen band, and a new search when it misses
       by more than two band steps.
     - Logic bench cases bin_change_search_msb, _middle and _last (a change
       in the MSB window, in the fourth window and in the last window):
       LOCK on the right band 37.68, 34.38 and 33.37 us after the change
       (RTL around the loop model at tt_1v20_25c, logic bench at 8a0c85b).
       The verifying count alone relocked 47.17 us after the MSB case, so
       each search count is also held to the reach of the remaining steps
       (doc/failures/logic-bin-change-verify-only.md).
   * - M4
     - A 60 ns reference gap in a search window leaves LOCK high on band 48,
       6.2 steps from the right band.
     - risks lock at the temperature ends
     - The verifying count, and a gap detector in the FDIV domain that marks
       a window for repetition.
     - Logic bench cases reference_gap_search_msb (60 ns), _middle (35 ns at
       193.75 MHz) and _last (25 ns): the window was repeated and LOCK rose
       on the right band 34.55 to 35.64 us from reset (logic bench at
       8a0c85b).
   * - M5
     - After one slip in lock the running error stays at +1, so the next +1
       costs a full recalibration.
     - risks false loss of lock
     - Single slips counted in a status register, the error taken again from
       the slip.
     - Logic bench cases single_slip (LOCK held for 12 us after one missing
       reference edge, SLIP_COUNT read 1) and double_slip (two missing edges
       435 ns apart, LOCK fell 30 ns after the second and the search
       restarted). Case drift_low still sees a loop 0.5% slow within
       1.51 us, and the planted fault logic_lock_window, which forgets a
       slip at the end of a window, makes it fail (logic bench at 8a0c85b).
   * - M6
     - LOCK is an AND of flip-flops of two clock domains and can glitch, and
       the Gray bus had no maximum delay.
     - risks the flow and LOCK
     - LOCK set in the FDIVL domain and cleared asynchronously. The flow's
       SDC bounds the Gray bus with a maximum data-path delay.
     - LOCK is one FDIVL flip-flop, set through a synchroniser and cleared
       asynchronously by RST_N and the LCLK domain's lock bit. The flow's
       SDC bounds the Gray bus, the gap toggle, the lock bit into FDIVL and
       the LOCK clear: make flow at 8a0c85b gave setup slack 0.4587 ns
       (slow) and hold slack 0.0943 ns (fast) with no route violations. The
       reset test leaves no output unknown, and case oscillator_off
       passes.
   * - M7
     - At ss, 1.14 V and -40 C on the band chosen at 125 C the offset is
       -25.3 ps against 25 ps, with DN 29 to 47 ps wider than UP.
     - risks static_offset after drift
     - Up and down within 1.5% over VCP 0.3 to 0.9 V at every corner, a
       shorter reset overlap, and a row on the offset at VCP 0.35 and 0.85 V.
     - The pump's switches are now driven from set-reset latches, so the
       current changes sides at the mean of each pair's gate edges at any
       VCP, and the PFD's reset delay is two stages. Bench pump gives 0.91,
       1.42 and 1.07% over VCP 0.3 to 0.9 V at tt, ss and ff, bench
       pfd_timing an overlap of 357, 503 and 259 ps (doc/pump.rst,
       schematic). Row static_offset_drift (bench model, pulse bench at VCP
       0.35 and 0.85 V) reads 4.96, 9.46 and 4.11 ps at tt, ss and ff, and
       bench loop's static offset at ss is 10.15 ps (``signoff sim`` before
       the clean-clone run). Row model_agreement at ss is missed with this
       pump and stands in signoff/pending
       (doc/failures/model-agreement-pump-fit.md).
   * - M8
     - CI took 174.4 and 189.4 CPU minutes on two clean clones and 242.8 on
       another host.
     - risks every landing
     - Bench iq driven from the tank's fitted equivalent, and the whole of CI
       within 150 CPU minutes on the developers' machine.
     - open: ci-cpu-budget in signoff/pending. The clean-clone run of
       50b5d94, with benches flow and pump added, took 187.5 CPU minutes.
   * - M9
     - loop/ holds both the shared foundation and the loop bench, so imports
       run back up from other benches.
     - style
     - The foundation moves to its own package below the benches.
     - base/ holds the kit header and ngspice runner, the waveform
       measurements, the whole-loop deck text and the bands each bench
       starts from, and imports only from itself. No module outside loop/
       imports from loop/ (a search of the tree's imports at 3176ac4).
       Bench spur, which uses most of the moved code, gave -50.339 dBc at
       ss_1v14_125c at 3176ac4, the figure of the clean-clone run of
       50b5d94.
   * - M10
     - At ss_1v14_125c the CMOS outputs swing only about 0.11 to 1.02 V, a
       slew-limited near-sine that the crossing-based rows do not catch.
     - blocks iq_spacing and duty at ss
     - Every output within 10% of each rail with 20 to 80% edges of at most
       50 ps, as rows of bench iq.
     - open: review-quadrature in signoff/pending.
   * - N1
     - Repeating a window whose FDIVL edges differ from twice its LCLK count
       never ends, since the oscillator is off target during the search.
     - blocks lock
     - Repeat a window only on a gap seen in the FDIV domain, and accept two
       band steps in the verifying count.
     - Every lock case, the bin-change cases and the reference-gap cases of
       the logic bench end (logic bench at 8a0c85b). The verifying count
       accepts 5 counts, and a second miss sets ERR.
   * - N2
     - The lock time leaves out the three 1.85 us settling waits, so a
       verifying count and one repeated window pass 40 us.
     - blocks lock_time
     - Force the C2 node with VTUNE while FRC is asserted.
     - Done another way. A force ladder of about 0.6 to 0.9 kohm, powered
       only while FRC is high, holds VCP within a tenth of C2's lag, so the
       counts start 16 LCLK cycles after a tap change and FRC falls 64
       cycles after the return to VDD/2 (benches/cp_settle.sp: VTUNE within
       8.9 mV after 16 cycles and 2.3 mV after 64 at the largest step,
       doc/failures/cp-force-source.md). The logic bench's lock cases take
       32.84 to 34.23 us from reset, and 35.64 us with one repeated window
       (RTL around the loop model).
   * - N3
     - A spacing sigma of 0.55 degree passes 30 samples with probability
       0.83 a corner, and larger clock switches load the tank.
     - blocks iq_spacing, risks tuning_high
     - Sigma at most 0.43 in root sum, systematic at most 0.15, added load
       taken out of the fixed tank capacitance, iqdiv at most 15 mW.
     - open: review-quadrature in signoff/pending.
   * - N4
     - Comparing the fitted tank with the transistor oscillator on a
       mismatch sample compares two different divider samples.
     - risks a false bench failure
     - Compare the two drives with mismatch off, and record 30 samples on
       the transistor oscillator once outside CI.
     - open: review-quadrature in signoff/pending.
   * - N5
     - LOCK held in the FDIVL domain alone sticks high when the oscillator
       is disabled in lock.
     - risks a false LOCK
     - LOCK cleared asynchronously by the LCLK domain's loss.
     - Logic bench case oscillator_off: LOCK fell 25 ns after EN_VCO was
       cleared and 35 ns after the oscillator stopped with its enable still
       set (logic bench at 8a0c85b).

Review of the pump change and the calibration under disturbance
---------------------------------------------------------------

The third review swept the pump's pulse over -300 to +300 ps into the real
filter at three codes and three corners, read the force ladder, the release
and the parameter sets, and ran the logic around the model with reference
edges missing and the reference stopped during the calibration (82 cases at
tt_1v20_25c). Every case is covered below. The logic bench runs named
below are of the RTL around the loop model, and the logic bench's figures
come from the clean-clone run of 96e13b8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The pump delivers 0.55 to 0.67 of its DC current in pulses, less at
       high codes and large errors, because each steering pair's common node
       follows VCP in triode and hands its charge to the dummy. The loop's
       gain then depends on code, corner and error, model_agreement fell to
       23.12% at ss and the trimmed codes sat at 52 to 62.
     - blocks model_agreement, risks bandwidth
     - Segmented output cascodes keep the pairs' common nodes and the dac's
       drains still, C1 is larger, and the model takes the pump as its
       measured charge table. K and the dac unit put the trimmed codes mid
       range.
     - Row pump_pulse_gain (bench pump): 0.785, 0.758 and 0.794 at code 63
       at tt, ss and ff against at least 0.85, out of reach after three
       recorded attempts and listed in signoff/pending. In the clean-clone
       run of 6bb6a62 row model_agreement reads 6.79, 9.53 and 4.29%, row
       bandwidth_centred 6.881 to 8.682 MHz, and bench model trims to codes
       42 to 46.
   * - P2
     - The bandwidth after drift was last run before the pump change and
       scaled to about 5.9 MHz.
     - risks bandwidth after drift
     - The drift run repeated with the present pump and recorded.
     - ``make model-drift`` at the three corners (9a5a15c, schematic blocks
       and iqdiv schematic): 7.30 to 9.18 MHz at both ends of the drift and
       trimmed codes of 34 to 50 at the drift ends. Peaking after drift
       reaches 2.42 dB at ss cooled to -40 C, listed as drift-peaking in
       signoff/pending.
   * - P3
     - The force ladder draws about 0.5 mA whenever FRC is high, and the
       logic holds FRC high whenever the IP is disabled, so a disabled
       channel draws about 0.65 mW. The benches of the disabled pump tied FRC
       low, a state the logic never produces.
     - risks power per channel
     - The force ladder, its decode and the reference ladder are gated by
       EN, so they are off while EN_CP is low whatever FRC is, and the
       disabled pump is benched with FRC high.
     - Row pump_disabled_supply (bench pump, at most 10 uA at every corner):
       0.52, 0.68 and 0.62 uA at tt, ss and ff in the clean-clone run of
       96e13b8 (schematic), against about 0.53 mA at tt before. Row
       pump_disabled_cold, now benched with FRC high, reads 5.1 pA at ss and
       -40 C in the same run.
   * - P4
     - One missing reference edge in a count window is not caught. In the
       gain counts the trim ended at ICP 57 and 50 against 53, and in the
       verifying count the search restarted (47.4 us from reset).
     - risks bandwidth and lock_time
     - The verifying count and each gain count are taken in two halves, and
       a half more than two counts from both halves before it is counted
       again (a missing edge adds four). The review's own fix, an LCLK
       period of three FDIVL cycles read as a missing edge, was run first
       and repeated the count at 5VDD/8 without end, because the oscillator
       forced off target makes such periods by itself
       (doc/failures/missing-edge-three-fdiv-cycles.md).
     - Logic bench cases edge_verify_first and edge_verify_second (lock 34.75
       and 35.87 us, trim as undisturbed) and edge_gain_low_first,
       edge_gain_low_second, edge_gain_high_first and edge_gain_high_second
       (lock 37.31 to 38.51 us, the long half left out in each). Two of the
       gain cases end one code below the undisturbed run, N5 - N3 one count
       apart from the shifted gates' rounding, and stand as listed misses of
       the logic bench and in signoff/pending (logic-edge-gain-trim).
   * - P5
     - The pump can be released before its bias settles: in manual mode FRC
       fell on the edge where EN_CP rose, and after the trim ICP was written
       as little as 10 ns before FRC fell.
     - risks a VTUNE kick at release
     - FRC stays high until 400 LCLK cycles (4.0 us) have passed with
       EN_BIAS and EN_CP high, on every path, which covers the pump's start
       and C2 forced back from near a rail after a disable, and the release
       wait of 64 cycles starts at the ICP write, after a division of seven
       cycles.
     - Logic bench case manual_release: FRC fell 4.01 us after EN_CP rose,
       from the disabled state and after EN_CP was cleared and set again in
       manual mode. The bench's harness flags any release less than 0.64 us
       after an ICP change in every case. The release step in the pump's
       start deck (benches/cp_start.sp at tt, ss and ff, schematic, ICP 35
       to 63 written 0.64 us before FRC falls 4.01 us after EN): VTUNE moved
       at most 0.44 mV with the filter held at VDD/2 and 2.99 mV from the
       filter as a disabled pump leaves it, against 50 to 72 mV with a
       hold of 1.2 us.
   * - P6
     - A reference stop of 150 ns or more during the calibration restarts
       the search from band 64 (lock 40.1 to 62.2 us from reset).
     - risks lock_time
     - While VTUNE is forced a watchdog stall marks the window broken and
       it is counted again; only a stall in tracking restarts the search.
     - Logic bench cases stall_search_second (2 us stop, 37.54 us from
       reset), stall_search_last (150 ns, 35.86 us), stall_verify (2 us,
       36.43 us), stall_gain_low (2 us, 40.51 us against 42 us) and
       stall_gain_high (400 ns, 37.39 us), each with one band search.
   * - P7
     - One repeated gain window takes lock to 40.95 us from reset.
     - blocks lock_time with one repeated window
     - The repeated unit of a gain count is now a half of 384 cycles
       (3.90 us at 200 MHz), and the trim takes 72 cycles with its wait. The
       undisturbed calibration takes 3305 cycles with lock detection.
     - Logic bench cases gap_gain_low (60 ns gap, 37.37 us from reset) and
       gap_gain_high (30 ns, 38.21 us); the lock cases of the five parameter
       sets lock in 33.09 to 34.48 us, and one repeated half adds at most
       4.03 us at 193.75 MHz. Bench model's lock_time: 33.08
       to 34.48 us at the three corners in the clean-clone run of 96e13b8.
   * - P8
     - The two span parameter sets equal the ss and ff sets apart from their
       labels, so the logic bench closes its loops around three distinct
       models, not five.
     - risks the logic bench's reach
     - The span sets move every band 0.57% below the lowest and above the
       highest bank of the corners' fits, and the oscillator gain to 1.27
       times the highest and 1/1.27 of the lowest. These are the largest
       changes in the corners' drift runs, and the band margin is nearly
       twice the oscillator's spread over bench iq's mismatch samples.
     - Logic bench lock cases on the five sets (RTL around the loop model,
       clean-clone run of 96e13b8): all ten lock in 33.09 to 34.48 us, the
       low-bank set (283.9 MHz/V, band 64 at 5.9157 GHz) on bands 0 and 24
       at ICP 33 and 36, and the high-bank set (155.3 MHz/V, 6.5888 GHz) on
       bands 91 and 123 at ICP 54 and 59. A test checks that the written
       sets lie outside the corners on both axes.
   * - P9
     - The planted fault spur_c1_to_vtune is no longer caught.
     - the second planted circuit fault is missing
     - The fault stays as a listed miss, and a second circuit slip is
       planted in the pump's output cascodes.
     - signoff's fault check: pump_cascode_drains (largest down cascode
       segment's drains swapped) fails row pump_match_cold with 143% against
       at most 1.5 (clean-clone runs of 6bb6a62 and 96e13b8). spur_c1_to_vtune
       reads -50.33 dBc against -60.61 without it (96e13b8) and stays a
       listed miss.
