topquadclock datasheet
======================

topquadclock is a 6.4 GHz integer-N charge-pump PLL on IHP SG13G2. It supplies
0 and 90 degree 3.2 GHz CMOS clocks to the DQ and DQS strobe path of a
6.4 Gb/s DRAM PHY, one instance per channel. The quadrature pair is made by
division. An npn13G2 LC oscillator with a 7-bit capacitor bank and a
staggered MOS varactor runs at twice the output frequency, and a CML
master-slave divide-by-2 gives the I and Q phases, each of which is converted
to a complementary CMOS pair.

The feedback ratio is fixed at 32. A 200 MHz reference gives 6.4 GHz at the
oscillator and 3.2 GHz at the outputs, and the lower speed bin's 193.75 MHz
reference gives 6.2 GHz and 3.1 GHz. No register selects the bin. After reset
the calibration logic picks the band, measures the oscillator gain and trims
the pump current, so the closed-loop bandwidth sits near 7.8 MHz in either
bin. The IP runs from 1.2 V plus or minus 5% over -40 to 125 C.

In the clean-clone run of commit 96e13b8 the analog blocks drew 13.00 mW at
tt_1v20_25c in lock while driving the strobe-path load (bench loop, transistor
run, whole transistor deck with the extracted iqdiv). The calibration logic is
not in that deck. Routed by the kit's OpenROAD flow it holds 3640 standard
cells with 52625 um2 of cell area (bench flow). The quadrature divider
with its four buffers (iqdiv) is the one drawn block, at 75.4 by 82.05 um
(6187 um2). The coil stays a pi model outside the layout and the other blocks
have no layout yet, so the area of the IP is not known.

Block diagram
-------------

::

   REF -> refbuf -+-> pfd -> cp -> lpf -> VTUNE -> vco <-> coil (pi model)
                  |    ^                              |
                  |    |                              +-> iqdiv (CML /2, buffers) -> CK0_P/N, CK90_P/N
                  |    |                                    | Q             | I
                  |    |                                  div2 (CML /2)   div2 (matched dummy)
                  |    |                                    |
                  |    +------ div4 (static /4) <- tspc (TSPC /2, CML to CMOS)
                  |                  |                    |
                  |                  |              fcount (gated ripple counter, 800 MHz)
                  +-> LCLK (REF/2)   +-> FDIVL            +-> Q[13:0]
   bias (constant gm, VBE/R for the oscillator tail) -> cp, CML tails, vco
   pll_logic (LCLK, FDIVL, Q) -> BAND[6:0] to vco, ICP[5:0], FRC, FSEL to cp,
                                 LOCK, ERR, register bus

Q clocks the second divide-by-2 of the feedback chain, and I drives an
identical divider whose outputs are loaded alike and left unused, so both
phases see the same load. The calibration logic (pll_logic) runs on LCLK and
measures frequency with fcount, which counts the 800 MHz TSPC output.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 16 9 7 34 34

   * - Port
     - Direction
     - Width
     - Description
     - Load or drive in the benches
   * - VDD
     - supply
     - 1
     - 1.2 V plus or minus 5%
     -
   * - VSS
     - ground
     - 1
     -
     -
   * - REF
     - in
     - 1
     - reference clock, 200 MHz or 193.75 MHz
     - driven through 50 ohm with 50 ps edges
   * - RST_N
     - in
     - 1
     - reset, active low, asserted asynchronously and released through a
       two-flip-flop synchroniser in the LCLK and FDIVL domains
     - none stated (driven in Icarus by the logic bench)
   * - LCLK
     - out
     - 1
     - REF divided by 2 from a kit flip-flop in refbuf (100 MHz at 200 MHz),
       the clock of the logic and of the register bus
     - 30 fF of wire in the loop decks, and also one sg13g2_dfrbp_1 clock
       pin in benches/refbuf_delay.sp
   * - CK0_P, CK0_N
     - out
     - 1 each
     - 0 degree clock at half the oscillator frequency, complementary CMOS
     - first stage of the strobe path, 40 fF of wire and the clock pins of
       four sg13g2_dfrbp_2 on a supply of their own (benches/lib/strobe_load.sp)
   * - CK90_P, CK90_N
     - out
     - 1 each
     - 90 degree clock, complementary CMOS
     - as CK0_P
   * - LOCK
     - out
     - 1
     - loop locked, a flip-flop on the falling edge of FDIVL, set through a
       synchroniser and cleared asynchronously (asynchronous output)
     - none stated
   * - ERR
     - out
     - 1
     - calibration failed, no band reaches the reference
     - none stated
   * - REG_ADDR[3:0]
     - in
     - 4
     - register address
     - none stated
   * - REG_WDATA[15:0]
     - in
     - 16
     - write data
     - none stated
   * - REG_WE
     - in
     - 1
     - write enable
     - none stated
   * - REG_RDATA[15:0]
     - out
     - 16
     - read data, from LCLK flip-flops
     - none stated

The flip-flops of the strobe-path load draw from their own supply (VDDL in the
benches). The IP's power therefore includes the drive of that load but not
the load's internal power. The register bus is synchronous to LCLK, which is
the reason LCLK is a port.

Registers
=========

The registers are 16 bits wide at a 4-bit address. Unlisted bits read 0 and
ignore writes, and addresses 0xA to 0xF read 0. The sources are rtl/README.md
and rtl/pll_logic.sv.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 9 14 45

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Contents
   * - 0x0
     - CONTROL
     - [0]
     - 1
     - rw
     - EN_BIAS enable
   * -
     -
     - [1]
     - 1
     - rw
     - EN_VCO enable
   * -
     -
     - [2]
     - 1
     - rw
     - EN_CP enable
   * -
     -
     - [3]
     - 0
     - rw
     - manual mode
   * -
     -
     - [4]
     - 0
     - w, reads 0
     - restart calibration
   * - 0x1
     - MANUAL_BAND
     - [6:0]
     - 0x40
     - rw
     - band in manual mode
   * - 0x2
     - MANUAL_ICP
     - [5:0]
     - 0x23
     - rw
     - pump code in manual mode
   * - 0x3
     - BAND
     - [6:0]
     - 0x40
     - r
     - band in use
   * - 0x4
     - ICP
     - [5:0]
     - 0x23
     - r
     - pump code in use
   * - 0x5
     - SEARCH_COUNT
     - [13:0]
     - 0
     - r
     - last count of the band search or of the verifying count
   * - 0x6
     - COUNT_LOW
     - [13:0]
     - 0
     - r
     - N3, the gain count with VTUNE at 3VDD/8
   * - 0x7
     - COUNT_HIGH
     - [13:0]
     - 0
     - r
     - N5, the gain count with VTUNE at 5VDD/8
   * - 0x8
     - STATUS
     - [0]
     - 0
     - r
     - lock
   * -
     -
     - [1]
     - 0
     - r
     - error
   * -
     -
     - [2]
     - 0
     - r, write 1 to clear
     - loss of lock since last cleared
   * -
     -
     - [3]
     - 0
     - r
     - gain fault
   * -
     -
     - [7:4]
     - 0
     - r
     - sequencer state
   * -
     -
     - [8]
     - 0
     - r
     - trim saturated
   * - 0x9
     - SLIP_COUNT
     - [7:0]
     - 0
     - r, any write clears
     - slips seen in lock, held at 255

A write to CONTROL sets bits [3:0] together, so a restart is written with the
enable bits kept (0x0017 in automatic mode). SLIP_COUNT counts every count
error seen in lock, the one that drops LOCK included: a single missing
reference edge reads 1 with LOCK held, and two close together read 2. It is
kept through recalibrations and cleared only by reset or a write, and a write
in the cycle of a slip clears it. SEARCH_COUNT, COUNT_LOW and COUNT_HIGH hold
whole counts, the sum of the two halves that completed each.

Status bits
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 18 72

   * - Bit
     - Name
     - Meaning
   * - [0]
     - lock
     - The lock detector's own lock bit. It is set after four 32-cycle
       windows in a row with an exact count and cleared on loss of lock. The
       LOCK port follows it two or three FDIVL cycles later when it rises and
       at once when it falls, and also falls when the watchdog fires while
       LCLK is stopped.
   * - [1]
     - error
     - The value of ERR. It is set when the calibration misses its target a
       second time, or when the verifying count at band 0 or 127 misses, and
       cleared when a new calibration starts.
   * - [2]
     - loss
     - Sticky. It is set on every loss of lock and cleared by writing 1 to
       the bit. A count error sets it on the LCLK edge on which LOCK falls,
       and a stall sets it when LCLK returns.
   * - [3]
     - gain fault
     - The last gain measurement found N5 not above N3. ICP is then 63.
   * - [7:4]
     - state
     - The sequencer state, coded as in the table below.
   * - [8]
     - trim saturated
     - The last trim ended at code 1 or 63, a gain fault included, so ICP
       could not follow the measured gain. It is cleared when a calibration
       is started by reset, a restart, setting the enables again or leaving
       manual mode, and it is kept through a search after a loss of lock
       until that search's own trim ends.

.. list-table::
   :header-rows: 1
   :widths: 10 30 20 40

   * - Code
     - State
     - Pump
     - VTUNE
   * - 0
     - idle (an enable bit is clear)
     - parked
     - forced to VDD/2
   * - 1
     - band search
     - parked
     - forced to VDD/2
   * - 2
     - verifying count
     - parked
     - forced to VDD/2
   * - 3
     - count at 3VDD/8
     - parked
     - forced to 3VDD/8
   * - 4
     - count at 5VDD/8
     - parked
     - forced to 5VDD/8
   * - 5
     - trim
     - parked, released at the end
     - forced to VDD/2, released at the end
   * - 6
     - tracking
     - on
     - loop
   * - 7
     - error
     - parked
     - forced to VDD/2
   * - 8
     - manual
     - on
     - loop

Parked means that both pump currents are steered into the pump's dummy
branch (FRC asserted), so the PFD cannot pull the forced node.

Operation
=========

Use
---

The user must do the following:

1. Apply VDD and a running reference at 200 MHz or 193.75 MHz.
2. Hold RST_N low, then release it. The release is synchronised to LCLK,
   so the reference must be running.
3. Wait for LOCK. The specification allows 40 us from reset. The lock cases
   of the logic bench took 33.09 to 34.48 us over the parameter sets in
   tests/cases at both bins (RTL around the loop model, logic bench in the
   clean-clone run of 96e13b8).
4. Read STATUS. A calibrated part reads state 6 with bits [1], [3] and [8]
   clear.
   ERR high, or state 7, means that no band reaches the reference.
5. Watch LOCK, or poll STATUS bit [2], for loss of lock. The logic recovers
   on its own, and writing 1 to bit [2] clears the record.

Start-up from reset
-------------------

While RST_N is low the block enables are low, the pump is parked and VTUNE is
forced. Once the release has passed the synchroniser, the enables rise on the
next LCLK edge, with the pump parked, VTUNE forced to VDD/2 and BAND at 64.
The sequencer waits START_CYCLES (50) before the first count.

Every count follows one pattern. CLR is released, GATE is high for exactly W
LCLK cycles, and Q is read three cycles after GATE falls. With the oscillator
at 32 times the reference the count is 8W in either bin, because fcount
counts the 800 MHz output for W periods of REF/2.

Band search
-----------

The band is found by a seven-step binary search, MSB first, with VTUNE at
VDD/2 and windows of 128, 128, 128, 128, 128, 256 and 256 cycles. A higher
code adds bank capacitance. A count above 8W keeps the bit under test, and a
count at or below 8W clears it. The search ends on the highest code whose
frequency at VDD/2 is still above the target, and the last count is kept in
SEARCH_COUNT.

Each search count must also lie within the reach of the steps still to come.
With bit b under test, a correct search keeps the target within 2^b band
steps, and a band step is taken as at most W/80 counts (10 MHz at 200 MHz).
A count more than 2^b W/80 plus 2 counts from 8W is a miss. The limits are
53, 27, 14 and 8 counts for bits 5 to 2 (W = 128) and 8 and 5 counts for
bits 1 and 0 (W = 256), and the MSB count is not checked. While every bit so
far has been cleared, a count above the target towards band 0 is not a
miss, and while every bit has been kept, a count below it towards band 127
is not either, so that a reference outside the bank still ends the search at
that end.

Verifying count and the error case
----------------------------------

After the search one more 256-cycle count is taken at the chosen band, in two
halves of 128 cycles (see below). It is a miss when it is more than 5 counts (two band steps of about 8 MHz) from
2048. The first miss of a calibration, in the search or in the verifying
count, starts the search again at once from band 64. A second miss sets ERR,
and so does a miss of the verifying count at band 0 or 127. The sequencer
then stops in state 7 with the pump parked, and stays there until a
restart. A reference far outside both bins ends this way (cases
error_reference_high at 250 MHz and error_reference_low at 150 MHz of the
logic bench).

Reference gaps during a count
-----------------------------

A gap in the reference stretches the count window it falls in. A gap
detector in the FDIVL domain reports every interval of more than three FDIVL
cycles between toggles of an LCLK flip-flop, and a window in which it reports
one is counted again at the same band and tap. A stop of 16 FDIVL cycles or
more fires the watchdog. While VTUNE is forced (states 1 to 5) the watchdog
only marks the window it falls in, which is counted again once LCLK returns,
because the forced node holds its tap through the stop. Only in tracking does
a stall restart the search. The detector assumes that FDIVL runs below 1.5
times the reference during calibration, which the bank keeps in both bins.

One missing reference edge adds one FDIVL cycle to one LCLK period, which
the detector cannot tell from the phase slip of an oscillator a fraction of
a percent off frequency. The verifying count and each gain count are
therefore taken in two halves of equal length. At a forced VTUNE two halves
agree within one count, while a missing edge lengthens its half by a
reference period, four counts. A half completes the count when it lies within
two counts of either of the two halves before it, and otherwise it is kept
and one more half is counted. One long half in either position costs one
half (1.34 us in the verifying count, 3.90 us in a gain count at 200 MHz).
During the search a missing edge cannot be told from an oscillator off
target, and the verifying count catches what it spoils.

Gain measurement and trim
-------------------------

VTUNE is forced to 3VDD/8 and then to 5VDD/8, and a 768-cycle count is taken
at each in two halves of 384 cycles (N3 and N5 in COUNT_LOW and COUNT_HIGH). Each count starts
GAIN_SETTLE_CYCLES (16) after its tap is selected, because the pump forces
VCP through a low-impedance tap source and VTUNE follows within a tenth of
the lag of C2. VTUNE is then forced back to VDD/2 and ICP is set to
round(K / (N5 - N3)) with K = 2590, halves rounded up and the result held to
1 to 63. A difference of zero or less gives 63 and sets the gain fault bit.
A trim that ends at code 1 or 63, after a gain fault too, sets STATUS bit
[8], because the loop bandwidth is then no longer held by the trim. The
division takes seven LCLK cycles, one quotient bit a cycle, and the new code
is written to ICP in the eighth. FRC falls RELEASE_SETTLE_CYCLES (64, about
1.3 time constants of C2 through R2) after that write, with FSEL at 00, so
the pump is released together with VTUNE close to mid-rail and its DAC has
settled at the new code.

Case trim_saturated of the logic bench scales the oscillator gain of the
typical set about VDD/2, so the band search ends as before and only N5 - N3
moves. At half the gain the trim ended at 63, 31.72 us after the release of
RST_N, and at fifty times the gain at 1, 35.68 us after it, because the
halves at 5VDD/8 still moved with the forced node and the count took more
halves. Bit [8] was set both times and a restart cleared it. The unscaled set
locked at ICP 41 with the bit clear (RTL around the loop model at
tt_1v20_25c and 200 MHz).

Tracking and lock detection
---------------------------

A 12-bit Gray counter counts falling edges of FDIVL in its own domain, and
LCLK samples it through two flip-flops. In lock every LCLK cycle sees two of
those edges. The detector adds the count of each cycle less two to a
running error. Before lock the error is checked at the end of every 32-cycle
window and cleared if it is not zero. After four exact windows in a row the
lock bit rises.

In lock an error of one count is a slip. One missing reference edge delays
LCLK by a reference period while the loop keeps its phase, which is such a
slip. A slip is counted in SLIP_COUNT, the running error is taken again from
zero, and a slip window of 32 windows of 32 LCLK cycles opens. The count
error that drops LOCK is counted in SLIP_COUNT too.

The LOCK port is a flip-flop on the falling edge of FDIVL. It is set from the
lock bit through a two-flip-flop synchroniser and cleared asynchronously by
RST_N and by the lock bit falling, so it cannot glitch high and still falls
when FDIVL stops.

Loss of lock and the return to search
-------------------------------------

LOCK falls when any of the following happens:

* the running error reaches two counts in one LCLK cycle,
* a second slip comes while the slip window is open, as with a lasting
  frequency error (a loop 0.5% off frequency slips every 100 LCLK cycles),
* the oscillator is disabled or stops, which stops the Gray count,
* the watchdog counts 16 FDIVL cycles with no toggle of an LCLK flip-flop
  (a stopped reference), which clears LOCK in the FDIVL domain because the
  LCLK domain is frozen then,
* RST_N is asserted.

A frequency error below about 0.05% slips less often than once a slip
window, and is only counted. Any loss of lock sets the sticky loss bit. A
loss seen by the count error forces VTUNE to VDD/2, parks the pump and counts
the present band first, START_CYCLES (50) after the force, with the
verifying count's limit. If that count holds, the pump is released at once
with the band and ICP kept, and lock returns in about 4.8 us. If it misses,
the band search starts at once, and that search and its verifying count start
with no earlier miss on record. A stall in tracking, a stopped reference,
restarts the search directly, and so does LOCK not rising 1024 LCLK cycles
after the pump is released. When LCLK returns after a stall, the stall is
handed back through a toggle handshake, which clears the watchdog flag only
after the LCLK side has dropped its own lock bit.

The logic bench holds these cases (RTL around the loop model at
tt_1v20_25c):

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Result
   * - drift_low
     - oscillator held 0.5% low in lock, LOCK fell 1.51 us later, the count
       at the present band missed and the search restarted
   * - single_slip
     - one missing reference edge in lock, LOCK held for the next 12 us and
       SLIP_COUNT read 1
   * - double_slip
     - two missing reference edges 435 ns apart, LOCK fell 30 ns after the
       second, the calibration started again and SLIP_COUNT read 2
   * - relock_after_loss_200
     - two missing reference edges 0.43 us apart at 200 MHz, relocked 4.81 us
       after LOCK fell on the same band with no search, SLIP_COUNT 2
   * - relock_after_loss_193p75
     - two missing reference edges 2.6 us apart at 193.75 MHz, relocked
       4.63 us after LOCK fell on the same band with no search, SLIP_COUNT 2
   * - oscillator_off
     - LOCK fell 25 ns after EN_VCO was cleared, and 35 ns after the
       oscillator stopped with its enable set
   * - reference_stopped
     - LOCK fell 100 ns after the reference stopped

Manual mode
-----------

With CONTROL bit [3] set, BAND and ICP take MANUAL_BAND and MANUAL_ICP and
lock detection runs without the search. FRC falls PUMP_START_CYCLES (400
LCLK cycles, 4.00 us at 200 MHz and 4.13 us at 193.75 MHz) after EN_BIAS and
EN_CP are both high. The pump needs 0.85 to 1.14 us to start, and a disabled
pump leaves VCP floating, so C2 may sit near a rail. Forced from 0.5 V away
through R2, C2 comes within 1 mV of its tap in about 3.2 us at tt and 3.9 us
at ss (benches/cp_start.sp, schematic), and released after only 1.2 us VTUNE
stepped by 50 to 72 mV at tt and ss in the same deck. Case manual_release of
the logic bench enters manual mode from the disabled state with one write,
and then clears EN_CP and sets it again: FRC fell 4.01 us after EN_CP
rose both times (RTL around the loop model). A loss of lock then drops
LOCK and sets the loss bit, but no search follows. A write to a manual
register takes effect one LCLK cycle later. Leaving manual mode starts a new
calibration.

Enables and restart
-------------------

Each enable bit of CONTROL drives its block's enable (EN_BIAS, EN_VCO or
EN_CP) one LCLK cycle later. The sequencer runs only while all three are set,
and otherwise sits idle (state 0) with FRC high. With EN_CP clear the pump's
force ladder, its decode and its reference ladder are off whatever FRC is,
and the pump draws under 0.7 uA at every corner (row pump_disabled_supply,
clean-clone run of 96e13b8).
On every path FRC stays high for at least PUMP_START_CYCLES after EN_BIAS
and EN_CP are both high (see Manual mode); in automatic mode the
calibration takes far longer than that. Setting the last of the enables
again starts a calibration. Writing 1 to CONTROL bit [4] restarts the
calibration from the band search in any state except manual, and also leaves
the error state.

Change of reference bin
-----------------------

Both bins use the same target of 8W counts, so a bin change needs no
register write. A change while locked is seen as loss of lock by the running
error, the count at the present band misses, and the logic searches again. A change during the search leaves the
bits decided before it wrong for the new bin, and the search counts' reach
limits or the verifying count find that within three windows and start the
search again. A gap in the reference during a count repeats that window. The
logic bench gave these relock times, from the change or for a gap from the
release of RST_N (RTL around the loop model at tt_1v20_25c):

.. list-table::
   :header-rows: 1
   :widths: 30 46 24

   * - Case
     - Event
     - Lock
   * - bin_change
     - 200 to 193.75 MHz in lock
     - 37.34 us after the change
   * - bin_change_search_msb
     - 200 to 193.75 MHz at 90% of the MSB window
     - 37.94 us after the change
   * - bin_change_search_middle
     - 200 to 193.75 MHz in the middle of the fourth window
     - 34.64 us after the change
   * - bin_change_search_last
     - 193.75 to 200 MHz at 60% of the last window
     - 33.62 us after the change
   * - reference_gap_search_msb
     - 60 ns gap in the MSB window at 200 MHz
     - 34.48 us after reset
   * - reference_gap_search_middle
     - 35 ns gap in the fourth window at 193.75 MHz
     - 35.57 us after reset
   * - reference_gap_search_last
     - 25 ns gap in the last window at 200 MHz
     - 35.73 us after reset

Every case ended on the right band. A change after the verifying count, while
the gain is measured, is not found by any count. The trimmed loop then
cannot pull in, and the logic searches again only after the 1024-cycle
acquisition limit: a change from 200 to 193.75 MHz during the count at
3VDD/8 locked 56.3 us after the change in a single run outside the bench.

Step timing
-----------

The calibration steps take these LCLK cycles (rtl/README.md). At 193.75 MHz
every step takes 200/193.75 times as long.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - LCLK cycles
     - Time at 200 MHz
   * - start
     - 51
     - 0.51 us
   * - band search, 7 windows
     - 1194
     - 11.94 us
   * - verifying count, two halves
     - 268
     - 2.68 us
   * - count at 3VDD/8, settling included
     - 796
     - 7.96 us
   * - count at 5VDD/8, settling included
     - 796
     - 7.96 us
   * - trim and release wait
     - 72
     - 0.72 us
   * - lock detection, four windows
     - 128
     - 1.28 us
   * - total
     - 3305
     - 33.05 us
   * - one repeated window or half
     - 134, 262 or 390
     - 1.34, 2.62 or 3.90 us
   * - relock at the present band after a loss
     - about 480
     - about 4.8 us

The longest undisturbed lock of the logic bench's lock cases is 34.48 us (at
193.75 MHz), and one repeated gain half adds 4.03 us there, so lock from
reset stays within 40 us with any one window or half repeated.

Disturbances during the calibration
-----------------------------------

The logic bench places one disturbance of the reference in a window of the
first calibration (typical set, RTL around the loop model, clean-clone run
of 96e13b8) and compares the
lock with the same seed undisturbed (33.09 us and ICP 42 at 200 MHz, 34.15 us
and ICP 45 at 193.75 MHz). A missing edge must leave the trim code unchanged
and lock within 40 us of reset, a gap within 40 us, and a stop within 40 us
plus the stop. In every case the spoiled window or half was counted again and
the band was searched once.

.. list-table::
   :header-rows: 1
   :widths: 24 40 16 20

   * - Case
     - Disturbance
     - Lock from reset
     - ICP
   * - edge_verify_first
     - missing edge, first half of the verifying count, 200 MHz
     - 34.75 us
     - 42
   * - edge_verify_second
     - missing edge, second half, 193.75 MHz
     - 35.87 us
     - 45
   * - edge_gain_low_first
     - missing edge, first half at 3VDD/8, 200 MHz
     - 37.31 us
     - 41, listed miss
   * - edge_gain_low_second
     - missing edge, second half at 3VDD/8, 193.75 MHz
     - 38.51 us
     - 45
   * - edge_gain_high_first
     - missing edge, first half at 5VDD/8, 193.75 MHz
     - 38.18 us
     - 45
   * - edge_gain_high_second
     - missing edge, second half at 5VDD/8, 200 MHz
     - 37.31 us
     - 41, listed miss
   * - gap_gain_low
     - 60 ns gap at 3VDD/8, 200 MHz
     - 37.37 us
     - 42
   * - gap_gain_high
     - 30 ns gap at 5VDD/8, 193.75 MHz
     - 38.21 us
     - 44
   * - stall_search_second
     - 2 us stop in the second search window, 193.75 MHz
     - 37.54 us
     - 44
   * - stall_search_last
     - 150 ns stop in the sixth search window, 200 MHz
     - 35.86 us
     - 41
   * - stall_verify
     - 2 us stop in the verifying count, 200 MHz
     - 36.43 us
     - 41
   * - stall_gain_low
     - 2 us stop at 3VDD/8, 193.75 MHz
     - 40.51 us
     - 44
   * - stall_gain_high
     - 400 ns stop at 5VDD/8, 200 MHz
     - 37.39 us
     - 41

Cases edge_gain_low_first and edge_gain_high_second end one code below the
undisturbed run. Their long half was left out, but N5 - N3 read 63 against 62
undisturbed: the missing edge delays every later gate by a reference period
against the 800 MHz output, the halves round differently, and this seed's
N5 - N3 lies near a step of round(K / (N5 - N3)). Disturbances before the gain counts,
which do not touch them, moved the code by one in three of five cases (the
three stops, not the two missing edges in the verifying count) for the same
reason. The two cases stand as listed misses of the logic bench, printed
and listed in signoff/pending, and the trim's own resolution of one code (about
1.6% at ICP 42) is what they show.

Register bus timing
-------------------

The register bus is synchronous to LCLK. The user launches REG_ADDR,
REG_WDATA and REG_WE from the rising edge of LCLK and captures REG_RDATA on
it. A write takes effect at the rising edge that samples REG_WE high, and
REG_RDATA holds the register addressed at the previous rising edge. The first
write that takes effect is the one sampled on the third rising edge after
RST_N rises. The figures below hold at the logic's LCLK pin at the kit's slow
and fast Liberty corners with a 5% derate, and the flow meets them with at
least 0.15 ns to spare (bench flow, routed logic).

.. list-table::
   :header-rows: 1
   :widths: 44 26 10 10 10

   * - Parameter
     - Signals
     - Min
     - Max
     - Unit
   * - setup time to the LCLK rising edge
     - REG_ADDR, REG_WDATA, REG_WE
     - 3.5
     -
     - ns
   * - hold time from the LCLK rising edge
     - REG_ADDR, REG_WDATA, REG_WE
     - 0
     -
     - ns
   * - clock to output from the LCLK rising edge
     - REG_RDATA
     - 0.2
     - 2.5
     - ns

Electrical characteristics
==========================

The rows are judged at these corners unless the row names one. Rows on the
oscillator are judged at -40, 25 and 125 C within each corner, and row
iqdiv_spacing at -40 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 12 46

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistor, capacitor and HBT corners
   * - tt_1v20_25c
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ss_1v14_125c
     - ss
     - 1.14 V
     - 125 C
     - wcs
   * - ff_1v26_m40c
     - ff
     - 1.26 V
     - -40 C
     - bcs

The figures below come from the clean-clone run of commit 96e13b8
(``make test``, that is ``signoff run`` on signoff/iqdiv.toml and
signoff/topquadclock.toml, with iqdiv extracted from its layout, capacitance
only, in every bench). Where that run records only the worst figure over the
corners, the figure stands under its corner and the other corners read met.

.. list-table::
   :header-rows: 1
   :widths: 11 13 13 14 13 18 18

   * - Row
     - Limit
     - tt_1v20_25c
     - ss_1v14_125c
     - ff_1v26_m40c
     - Run
     - From
   * - tuning_low
     - at most 6.15 GHz with VTUNE in 0.3 to 0.9 V
     - met
     - met
     - 6.0860 GHz at -40 C (worst)
     - bench osc, bank end at 0.3 V
     - schematic oscillator, extracted iqdiv
   * - tuning_high
     - at least 6.45 GHz with VTUNE in 0.3 to 0.9 V
     - met
     - 6.4966 GHz at 125 C (worst)
     - met
     - bench osc, bank end at 0.9 V
     - schematic oscillator, extracted iqdiv
   * - band_overlap
     - at least 30% of a step
     - met
     - met
     - 1620% at the MSB join, 125 C (worst)
     - bench osc, MSB join
     - schematic oscillator, extracted iqdiv
   * - bandwidth
     - 6 to 10 MHz after trim
     - 7.968 MHz at 200 MHz, 7.627 MHz at 193.75 MHz
     - 7.009 and 6.883 MHz
     - 8.349 and 8.673 MHz
     - bench model, after the logic's trim (codes 41 and 44, 42 and 45, 42
       and 47)
     - model fitted from schematic blocks and the extracted iqdiv
   * - bandwidth_centred
     - 6.8 to 8.8 MHz after trim (project row)
     - as bandwidth
     - as bandwidth
     - as bandwidth
     - bench model
     - as bandwidth
   * - peaking
     - at most 2 dB after trim
     - 1.338 and 1.212 dB
     - 1.521 and 1.457 dB (worst)
     - 1.025 and 1.100 dB
     - bench model
     - model, as above
   * - jitter
     - at most 2 ps rms, 10 kHz to 100 MHz, 3.2 and 3.1 GHz outputs
     - 0.431 and 0.424 ps
     - 0.740 and 0.737 ps (worst)
     - 0.288 and 0.295 ps
     - bench model, estimate from .noise and the impulse sensitivity
       function, reference taken as -150 dBc/Hz
     - model with schematic noise sources
   * - lock_time
     - at most 40 us from reset
     - 33.08 and 34.48 us (worst)
     - 33.08 and 34.15 us
     - 33.08 and 34.48 us
     - bench model, logic in Icarus around the corner's fit
     - model and RTL
   * - ref_spur
     - at most -40 dBc at ss_1v14_125c
     - not judged
     - -60.61 dBc
     - not judged
     - bench spur, pump in lock at band 2 and code 42
     - schematic pfd, cp, lpf, bias and refbuf, oscillator gain with the
       extracted iqdiv
   * - ref_spur_stretch
     - at most -45 dBc (stretch, gates nothing)
     - not judged
     - -60.61 dBc, met
     - not judged
     - as ref_spur
     - as ref_spur
   * - iq_spacing
     - 88.5 to 91.5 deg, every one of 30 mismatch samples
     - unmet, worst 95.28 deg (84.89 to 95.28, sigma 3.32)
     - unmet, worst 115.71 deg (71.28 to 115.71 in 29 samples, sample 25
       skips a cycle)
     - unmet, worst 95.02 deg (85.92 to 95.02, sigma 3.06)
     - bench iq, 30 mismatch samples a corner, oscillator at the band nearest
       6.4 GHz
     - extracted iqdiv, schematic oscillator and loads
   * - duty
     - 48 to 52%, every sample
     - 49.34 to 50.86%
     - unmet, worst 37.11% (37.11 to 56.30% in the 29 samples that divide)
     - 50.47 to 51.09%
     - bench iq, the same runs
     - as iq_spacing
   * - lock_typical, lock_corners
     - at most 10 ps (lock_typical at tt alone)
     - 0.330 ps
     - 0.484 ps
     - 0.190 ps
     - bench loop, settling run, 600 ns from a 190 ps error
     - schematic pfd, cp, lpf, bias and refbuf, behavioural oscillator and
       dividers fitted at the corner
   * - static_offset
     - at most 25 ps
     - 5.02 ps
     - 2.03 ps
     - 1.52 ps
     - bench loop, settling run
     - as lock_corners
   * - static_offset_drift
     - at most 25 ps (project row)
     - 14.12 ps
     - 17.83 ps
     - 8.58 ps
     - bench model, pump pulse bench started at VCP 0.35 and 0.85 V
     - schematic refbuf, pfd, cp, lpf and bias
   * - pump_pulse_gain
     - at least 0.85 (project row)
     - unmet, 0.785 at code 63
     - unmet, 0.758 at code 63
     - unmet, 0.794 at code 63
     - bench pump, second cycle of a pulse of -100 and +100 ps through the
       real pfd into the real filter; out of reach with three attempts
     - schematic pfd, cp and lpf
   * - ratio_typical, ratio_corners
     - 31.99 to 32.01 (ratio_typical at tt alone)
     - 32.0009
     - 31.9906
     - 31.9969
     - bench loop, transistor run, ten reference cycles started in lock,
       first edge aimed 3 ps early
     - whole transistor deck, extracted iqdiv
   * - correction
     - 1, the control voltage moves to cancel the error
     - 1
     - 1
     - 1
     - bench loop, transistor run
     - whole transistor deck, extracted iqdiv
   * - model_agreement
     - at most 20%
     - 6.70%
     - 9.34%
     - 4.28%
     - bench loop, model with the pump's charge table against the settling
       run, cycle by cycle
     - model against the schematic settling run
   * - power
     - at most 30 mW at tt_1v20_25c
     - 13.00 mW
     - 10.47 mW (not judged)
     - 15.29 mW (not judged)
     - bench loop, transistor run
     - whole transistor deck, extracted iqdiv
   * - power_stretch
     - at most 18 mW at tt_1v20_25c (stretch, gates nothing)
     - 13.00 mW, met
     - not judged
     - not judged
     - as power
     - as power
   * - logic_bench
     - 0 failed cases
     - 0 of 43 cases, 2 listed misses
     - one run without a corner
     - one run without a corner
     - logic bench, cocotb in Icarus around the three corners' parameter
       sets and two that lie beyond them
     - RTL and model
   * - logic_reset
     - 0 unknown outputs after reset
     - 0
     - one run without a corner
     - one run without a corner
     - reset test in Icarus
     - RTL
   * - logic_setup
     - setup slack at least 0 ns
     - 0.2755 ns
     - slow_1p08V_125C Liberty, 0.2755 ns
     - fast_1p32V_m40C Liberty, 1.8816 ns
     - bench flow, the ORFS flow on sg13g2_stdcell to a routed block, 5%
       derate early and late, one corner loaded at a time
     - routed logic with OpenRCX parasitics
   * - logic_hold
     - hold slack at least 0 ns
     - 0.1151 ns
     - slow_1p08V_125C Liberty, 0.3535 ns
     - fast_1p32V_m40C Liberty, 0.1151 ns
     - bench flow
     - as logic_setup
   * - logic_route
     - 0 router violations
     - 0
     - one run without a corner
     - one run without a corner
     - bench flow, detailed route
     - routed logic

The three flow rows come from the same clean-clone run (bench flow). The
logic's Liberty corners are the kit's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) ones, and the worst of the two is given under tt_1v20_25c, where the
row is judged.

The project adds rows of its own on the oscillator (signoff/topquadclock.toml)
and on the drawn divider (signoff/iqdiv.toml). The oscillator rows are judged
on the bands in use at every corner, and their figures are the worst over the
corners and temperatures of the same run.

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 20 18

   * - Row
     - Limit
     - Figure
     - Run
     - From
   * - osc_tail_headroom
     - least tail VDS over the cycle at least 0.12 V
     - 0.1456 V
     - bench osc at -40, 25 and 125 C
     - schematic oscillator, extracted iqdiv
   * - osc_base_collector
     - peak base-collector forward voltage at most 0.4 V
     - 0.350 V
     - bench osc at -40, 25 and 125 C
     - as osc_tail_headroom
   * - osc_gain_spread
     - largest over smallest gain of the four 0.15 V segments from 0.3 to
       0.9 V, bands in use for 6.2 and 6.4 GHz, at most 2.5
     - 2.16
     - bench osc at -40, 25 and 125 C
     - as osc_tail_headroom
   * - osc_band_drift
     - band chosen at one temperature extreme, least distance of its lock
       voltage from 0.3 or 0.9 V at the other, at least 0 mV
     - 133.4 mV
     - bench osc at -40 and 125 C
     - as osc_tail_headroom
   * - iqdiv_spacing
     - 88.5 to 91.5 deg without mismatch, at -40 and 125 C
     - 90.53 and 90.25 deg at tt, 90.39 and 90.20 at ss, 90.35 and 90.21 at
       ff (-40 and 125 C)
     - bench iqdiv, the block alone at 6.4 GHz driven through the tank's
       source impedance and loaded by div2, tspc and the strobe path
     - extracted iqdiv

signoff/iqdiv.toml also requires zero DRC errors in the kit's KLayout deck and
an LVS match by netgen for the drawn block. At ss_1v14_125c the block alone
still wobbles by about 0.5 degree with a period near 8 ns, so its figure there
depends on where the window falls. Every figure from 10 ns on is inside the
row, and the source of the wobble is open
(doc/failures/iqdiv-block-slow-cold-settle.md).

Design choices
==============

Each choice below is given with the simulated effect that decided it. Every
figure names its run and whether it comes from the model, the schematic or
the extracted layout.

Capacitor bank
--------------

The bank has seven binary bits of cap_cmim per side with NMOS switches, and
the off drains are held at VDD through 50 kohm of rppd. Code 0 is the highest
band and code 127 the lowest. Each switched node carries about 5 fF of the
rppd's own capacitance to substrate, which does not scale with the bit. A bank
built from a unit array therefore gave bit 0 only 1.57 fF of change per unit
against 3.30 fF for bit 6. Each bit's capacitor is now sized on its own for
2^i times 3.1 fF of change, which gives 3.09 to 3.30 fF per unit over all
seven bits (benches/vco_sweep.py at tt_1v20_25c and VTUNE 0.6 V, schematic).

The range moves with process. At ff the first centred bank reached down only
to 6.138 to 6.142 GHz, within 12 MHz of the 6.15 GHz row (bench osc,
schematic, review of the first loop). The bank was widened to 1.06 times
its first unit and re-centred with a 0.49 pF differential fixed capacitor on
the figures of bench osc. That bench then read at least 8.6 steps below
6.15 GHz at ff_1v26_m40c and -40 C and 7.7 steps above 6.45 GHz at
ss_1v14_125c and 125 C (schematic). The sweep of every band
(``make osc-sweep``, schematic oscillator and iqdiv, recorded in
doc/oscillator_bands.rst) spans 5.5175 GHz (ss, 125 C) to 7.1117 GHz (ff,
-40 C), with a least overlap of 1251% of a step (ff, 125 C, bands 3 and 4).

Varactor
--------

The varactor has four slices of sg13_lv_nmos with rfmode=1, each coupled to
the tank through cap_cmim, with sources and drains at VTUNE. Each slice's gate
is held through 20 kohm one replica threshold above a tap of a resistor
ladder (taps near 0.33, 0.46, 0.54 and 0.71 VDD), so each slice steps where
VTUNE crosses its tap at every corner. A single slice saturates within about
0.3 V. The first-cut oscillator, with one varactor, fell from 278 to
28 MHz/V between 0.5 and 0.9 V at ss and -40 C (bench osc, schematic, review
of the first loop).

The first staggered version (four 5 um slices, the top gate at VDD) gave a
largest over smallest segment gain of 2.51 at tt, 4.32 at ss and -40 C and
3.29 at ff (benches/vco_sweep.py at band 49, schematic), because at 1.14 V and
-40 C no slice stepped above about 0.7 V. The top slice is now the largest
(10.5 um with 146 fF of coupling), with its gate from a replica at 0.71 VDD
that runs into VDD at slow and cold, and the slices below it are 4.5, 4.5 and
1 um. Bench osc then read a spread of 2.16 at the 6.2 GHz band at ss and
-40 C and at most 1.30 over the segments that the lock voltage reaches after
drift, with 240 to 280 MHz/V over the two middle segments at ss and -40 C and
160 to 200 MHz/V at ff (schematic). The clean-clone run gives 2.16 for row
osc_gain_spread and 133.4 mV for row osc_band_drift.

The spread matters after drift. With an earlier oscillator, the 193.75 MHz bin
at ff calibrated at -40 C and warmed to 125 C fell to 3.2 MHz of bandwidth
and 2.18 dB of peaking (bench model, schematic blocks, model). With the
present varactor, pump and filter, ``make model-drift`` at the three corners
(9a5a15c, K = 2640, schematic blocks and iqdiv schematic, model; K is now 2590,
which lowers each bandwidth by about 1.6%) gives these bandwidths
and peaking after the band and the trim chosen at the corner's temperature
are carried to the other end of the range:

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - Corner, drifted to
     - Bin
     - at the corner (trim code)
     - after the drift (code a calibration there would pick)
   * - tt_1v20_25c, -40 C
     - 200 MHz
     - 8.27 MHz, 1.46 dB (43)
     - 8.50 MHz, 1.55 dB (39)
   * - tt_1v20_25c, 125 C
     - 200 MHz
     - 8.27 MHz, 1.46 dB (43)
     - 8.54 MHz, 1.57 dB (46)
   * - tt_1v20_25c, -40 C
     - 193.75 MHz
     - 7.76 MHz, 1.26 dB (45)
     - 9.18 MHz, 1.86 dB (41)
   * - tt_1v20_25c, 125 C
     - 193.75 MHz
     - 7.76 MHz, 1.26 dB (45)
     - 7.30 MHz, 1.10 dB (48)
   * - ss_1v14_125c, -40 C
     - 200 MHz
     - 7.27 MHz, 1.66 dB (43)
     - 8.08 MHz, 2.12 dB (34)
   * - ss_1v14_125c, -40 C
     - 193.75 MHz
     - 6.99 MHz, 1.51 dB (46)
     - 8.58 MHz, 2.42 dB (37)
   * - ff_1v26_m40c, 125 C
     - 200 MHz
     - 8.65 MHz, 1.09 dB (45)
     - 8.89 MHz, 1.16 dB (47)
   * - ff_1v26_m40c, 125 C
     - 193.75 MHz
     - 8.09 MHz, 0.97 dB (47)
     - 7.56 MHz, 0.89 dB (50)

No bin falls below 7.3 MHz, and every code that a calibration at either end
would pick lies within 34 to 50. The peaking at ss cooled to -40 C exceeds
2 dB, because the oscillator gain rises by about a sixth and the loop moves
toward the filter's first pole near 10 MHz; it stands as drift-peaking in
signoff/pending. Before the pump change, the clean-clone run of 97520ef
printed 6.81 to 9.20 MHz and at most 1.39 dB at both ends of the drift
(extracted iqdiv, model).

Oscillator base bias
--------------------

The bases are coupled to the opposite collectors through 54 fF of cap_cmim
(k near 0.6 against the Nx 6 base) and biased from the node vb through
4 kohm. The coupling is a compromise. With 30 fF (k near 0.48) the oscillator
barely started at ss_1v14_125c, growing from 5 to 30 mV in 20 ns, and with
80 fF (k measured at 0.74) the base-collector junction reached 0.515 V forward
at tt, band 0 and 0.9 V (benches/vco_sweep.py, schematic).

A fixed drop from VDD does not keep the tail out of triode over temperature.
With vb 0.17 V below VDD the tail sat at 0.080 to 0.086 V at ss, -40 C and
1.14 V (bench osc, schematic, review of the first loop). The base bias now
comes from a replica of one half circuit, a diode-connected npn13G2 at 25 uA
over 10 kohm of rppd and an 8 um copy of the tail held in triode, so vb
follows VBE plus the tail's drain voltage. The first replica ran its diode at
a twelfth of the pair's emitter density and left the tail drain at 0.072 to
0.075 V at ss and -40 C, and the oscillator did not start at ss and 125 C
(benches/vco_sweep.py, schematic). The tail is now 300 um at 75 times the 25
uA IBVCO, and reaches 80% of its current at about 0.13 V.

IBVCO is half constant-gm current, which rises toward 125 C, and half VBE/R
current, which holds the swing at -40 C, so the swing stays inside the
base-collector limit at both ends. The clean-clone run gives a least tail VDS
of 0.1456 V and a largest base-collector forward voltage of 0.350 V over every
corner and temperature. At ss the vb node pushes the frequency by 201 MHz/V
and carries the noise of the replica mirror, which gave 5 dB more phase noise
at 1 MHz than at tt (-101.6 against -106.8 dBc/Hz free running, bench model's
script at ss with schematic blocks, model estimate). More capacitance on vb
or more tail headroom at ss would reduce it, and neither is in the design.

Charge pump and its trim
------------------------

The pump steers a 6-bit current DAC of nominally 8.8 uA units (about 8.2 uA a
step at VDD/2 at tt_1v20_25c). The down sources are mirrored from VDD/8 across two
units of an rppd ladder, so the pump current follows VDD over a resistor of
the filter's kind. The product of pump current, R2 and oscillator gain after
trim is then free of the resistor corner and the supply, and the trim only
removes the spread of the gain. doc/pump.rst gives the pump's bench results
in full.

The up sources are set by a replica branch whose amplifier holds the replica
node at VCP. The amplifier sees VCP through a low pass of about 1 us (250 kohm
and 4 pF). With a faster replica loop near the PLL's crossover,
benches/cp_loop.sp showed a sustained oscillation of about 130 ps at about
3.6 MHz. With the 1 us low pass the same bench settles from 193 ps to a
deviation of 3.1 ps and an offset of 5.1 ps (tt_1v20_25c, schematic pump,
behavioural oscillator). The replica amplifier and the dummy buffer fold an
NMOS and a PMOS input pair into one cascoded mirror, because two
complementary halves with mirrors of their own each carry an offset that
moves across the control range. The amplifier's NMOS input pair is 1 um by
2 um, so that it stays in saturation at 0.9 V with a 1.14 V supply at 125 C.
Up and down match within 1.11, 3.10 and 0.48% over VCP from 0.3 to 0.9 V and
codes 25 to 63 at tt, ss and ff, and within 1.37% at ss and -40 C (bench pump,
``python3 -m pump.bench`` at a6c433f's pump, schematic). The worst case is
always VCP at 0.9 V, where the up path leaves saturation; at ss and 125 C it
is 3.10% at code 25 and 2.68% at code 63, against 1.42% before the output
cascodes.

While UP or DN is low, its current is steered into a dummy node of 8 pF,
which a buffer with a common-source output stage holds at VCP. The first
buffer left the dummy 10.9 mV above VCP at 0.3 V and 16.5 mV below it at
0.9 V, which gave predicted static offsets from -37.6 to +31.0 ps over the
range at tt and +65.1 ps at 0.9 V at ss (benches/cp_charge.sp, schematic). The
dummy now stays within 0.26 mV of VCP from 0.3 to 0.9 V at every corner and
code (benches/cp_dummy.sp, schematic), and the zero crossings of the charge
against phase offset lie within 10.7 ps at the three corners
(benches/cp_charge.sp, schematic).

Each steering pair is driven from a cross-coupled latch with a set and a
reset gate fed straight from the PFD and one inverter per switch gate. Both
gates of a pair switch with about 40 ps edges and overlap for about 60 ps,
so the current changes sides at the mean of the two gate edges whatever the
switch threshold is at that VCP, and the common source nodes never float.
With kit gates in front of the latches the threshold's move along VCP made
the static offset drift from -31 to -57 ps over VCP 0.35 to 0.85 V at tt and
-39 to -97 ps at ss. It now stays within +0.9 to -5.0 ps at tt, +0.7 to
-9.4 ps at ss and +4.1 to -0.4 ps at ff (pump pulse bench of bench model,
schematic; doc/failures/cp-offset-range.md). Every PFD output carries 6 um of
gate, so UP, UPB, DN and DNB are loaded alike. The drivers take 170 to 190 uW
at 200 MHz.

Each side of both steering pairs drives VCP or the dummy through a cascode of
its own, split like the DAC into six binary segments whose gates sit at the
bias while their bit is set and at the rail otherwise. A pulse steps VCP by
Icp/C1, and the first pump's pairs, whose common nodes followed VCP in
triode, handed that node's charge, the DAC's drains included, to the dummy
when they switched back, so the pump delivered only 0.55 to 0.67 of its DC
current in pulses. The cascodes hold the common nodes over VCP 0.45 to 0.75 V,
and the segments keep the cascodes' drop, and with it the DAC's headroom, the
same at every code, so the replica matches at every code. Bench pump prints
the least secant gain from -100 to +100 ps over the DC current at VDD/2 at
codes 25, 39 and 63 (second cycle of the pulse through the real pfd into the
real filter). The kept pump gives 0.83, 0.82 and 0.79 at tt, 0.81, 0.79 and
0.76 at ss and 0.83, 0.83 and 0.79 at ff (``python3 -m pump.bench``,
schematic), short of row pump_pulse_gain's 0.85 at code 63. About 0.2 pF of
the pump's own load on VCP keeps the rest, and the row stands out of reach
with three recorded attempts (doc/failures/cp-pulse-gain-output-cascodes.md).

The loop model takes the pump as its measured charge per reference cycle
against the edge error at each corner and code. The trim constant is
K = 2590, with R2 at 20 kohm, so that the trimmed codes sit mid-range and the
bandwidth inside 6.8 to 8.8 MHz (row bandwidth_centred). In the clean-clone
run of 96e13b8 bench model trims to codes 41 and 44 at tt, 42 and 45 at ss and
42 and 47 at ff at 200 and 193.75 MHz, with 7.968 and 7.627, 7.009 and 6.883,
and 8.349 and 8.673 MHz and at most 1.52 dB of peaking (schematic blocks and
the extracted iqdiv, model). The run of 6bb6a62, before the gain counts were
taken in halves, trimmed to 42 and 44, 42 and 45, and 44 and 46: the halves
can read N5 - N3 up to two counts apart from one whole count, because each
half rounds on its own (at ff and 200 MHz 3060 + 3060 and 3090 + 3091 counts
against 6121 and 6180, so 61 against 59). With K = 2640 the same bench gave 8.848 MHz at
ff, above the row's 8.8 (doc/failures/bandwidth-centred-extracted-ff.md). The
trim constants that would give 7.8 MHz spread from 2273 to 3060 over the six
cases, so one K holds them inside 6.8 to 8.8 MHz with about 1% to spare at
each end. Row model_agreement reads 6.70, 9.34 and 4.28% at tt, ss and ff in
the run of 96e13b8, against 13.35, 23.12 and 15.81% with the first pump and a fit
of pulse shares.

While EN is low a 0.5 um PMOS holds vbp, the gate of the up sources, at VDD.
Without it vbp floated on leakage, and at ss, 1.14 V and -40 C the disabled
pump put 0.29 to 0.49 uA into VCP and gave ngspice no operating point
(``make crossings``, schematic). With it the disabled pump puts 5.1 pA into
VCP there and the enabled pumps match within 1.37% over codes 25 to 63
(rows pump_match_cold and pump_disabled_cold, ``python3 -m pump.bench`` at
ss_1v14_125c and -40 C, schematic, the disabled pump with FRC high). The
replica loop then starts from the rail, and the pump is ready 848 to
1138 ns after EN at the three corners (benches/cp_start.sp, schematic), well
inside the first 30 us in which calibration keeps it parked. At ff, 1.14 V
and 125 C up and down still differ by +1.58% at code 25 and 0.9 V (``make
crossings``, schematic), and that case stands open in signoff/pending.

The logic holds FRC high while EN_CP is low, so EN gates the force ladder,
its select gates and the ratio ladder. The disabled pump draws at most 0.52,
0.68 and 0.62 uA at tt, ss and ff (clean-clone run of 96e13b8) and 0.33 uA
at ss and -40 C (by hand), most of it in
a 2.4 Mohm divider that holds the idle force ladder at VDD/2, so that the off
force switches keep their reverse gate drive (row pump_disabled_supply, at
most 10 uA; ``python3 -m pump.bench``, schematic, codes 35 and 63, VCP 0.3 V,
VDD/2 and 0.9 V). Before the gating the force ladder ran in the disabled
state and held VCP at VDD/2, about 0.53 mA at tt. VCP is now left to leakage
while the pump is disabled, so after a long disable the filter starts near a
rail. 1.2 us of forcing after EN_CP rises left C2 48 and 67 mV from VDD/2 at
tt and ss, and VTUNE took that lag as a step when FRC fell, so the logic now
holds FRC for 4.01 us. Then VTUNE moves by at most 3.0 mV at release from a
filter as the disabled pump leaves it, and by under 0.5 mV from a filter at
VDD/2, with ICP written 0.64 us before FRC falls (benches/cp_start.sp at the
three corners, schematic; the pump document, section "Start-up and
release").

Loop filter
-----------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Element
     - Value
     - Role
   * - R2
     - 20 kohm, rppd
     - sets the zero and the in-band gain, so the trimmed codes sit mid-range
   * - C2
     - 24 pF, cap_cmim
     - puts the zero near an eighth of crossover
   * - C1
     - 0.77 pF, cap_cmim
     - first pole near 10 MHz, about twice crossover; larger costs peaking
   * - R3
     - 2.5 kohm, rppd
     - with C3, the ripple pole about 20 times crossover
   * - C3
     - 0.1 pF, cap_cmim
     - with the varactor's load of about 0.15 pF, stays below C1

The filter is sized from the whole network, because C1 and C3 act in parallel
below the R3 C3 pole. Poles placed without that gave 9.6 MHz of bandwidth and
1.82 dB of peaking at typical, and over 2 dB with the fast filter corner
(first review). The linear loop (``make linear``) gives 6.8 to 9.6 MHz and at
most 2.07 dB over RC from 0.80 to 1.24 times nominal, a trim error of plus or
minus 15% and 0.5 ns of delay, at 300 uA and 200 MHz/V; the first filter
(R2 15 kohm, C2 16 pF, C1 0.6 pF, R3 5 kohm) gave at most 1.24 dB at 390 uA. With the first filter the
behavioural loop around the kit filter (``make behavioural``) settled from a
200 ps step to 1.0 ps of deviation and 4.9 ps of offset after 600 ns; it was
not run again with the present one. The planted fault that
draws C2 at a sixth of its area is caught by row peaking in bench model.

PFD reset delay
---------------

The PFD is two sg13g2_dfrbp_1 whose clock pins are driven by identical pairs
of kit inverters. Their reset comes from a NAND and two inverters (the second
an inv_2, since with an inv_1 ngspice found no operating point at ss and
-40 C), which hold reset 60 to 110 ps past the first Q fall, because a PFD of
kit flip-flops needs a delay in its reset. With no inverters the overlap
would shrink by only a further 18 to 40 ps. The true outputs pass through a
transmission gate in place of a second inverter, so UP and UPB switch
together. Bench pfd_timing gives a reset overlap of 357, 503 and 259 ps at
tt, ss and ff, against 417, 588 and 302 ps with four inverters, and UP to
UPB alignment within 3.6 ps (schematic, doc/pump.rst).

The overlap is kept as short as the pump's switching allows, because the
pump's slow noise passes with the square of the overlap duty.

Quadrature divider and its layout
---------------------------------

The divider is a master-slave pair of MOS CML latches. The clock switches are
the latch tails, because a separate tail under them left the tail at 0.15 V
and the switches at about 0.2 V, both in triode, and the divider did not
toggle at tt (benches/iqdiv_quadrature.sp, schematic). The input and latch
pairs are 16 um with 520 ohm loads, a size set by the slow hot corner, where
12 um pairs with 400 ohm loads left less than 40 mV of differential output.
The 16 um latches start within 0.6 ns at ss_1v14_125c with about 0.33 V of
swing (benches/iqdiv_quadrature.sp, schematic, before the layout). The clock
switches are 10 um and are mirrored from a diode-connected replica through the
10 kohm that biases their AC-coupled gates. The replica is 0.92 um rather than
1.2 um, which gives the switches 0.54 mA in place of 0.42 mA. With it, 29 of
30 mismatch samples at ss divide cleanly in bench iq, where 14 of 30 did not
before (extracted iqdiv).

A CML amplifier per phase (0.6 mA, 1.8 kohm loads) drives four CMOS buffers.
Each buffer has two AC-coupled inverters, each held at its own trip point by a
21 kohm rppd around it, and an output inverter (8 um and 16 um) sized for
about 30 ps edges into the 55 fF strobe load. With one feedback resistor the
duty cycle followed the trip point of the next stage, and a 10% wider second
PMOS moved it from 52.1% to 44.5% at ss. With a coupling capacitor and
feedback per stage, a 5% wider PMOS moves it by 0.6% at ss
(benches/iqdiv_quadrature.sp and a copy with 55 fF in place of the strobe
loads, schematic). Feedback taken from the output instead closed a ring of
three inverters that ran on its own near 1 GHz.

Every latch has equal loads on both sides, and the benches start the latches
from an .ic or a small kick rather than from a built-in offset. A master load
drawn 2% long had put CK90_N at 269.72 degrees from CK0_P. With equal loads it
is 269.99 degrees and the spacing is 89.99, 89.98 and 90.00 degrees at tt, ss
and ff (benches/iqdiv_quadrature.sp, schematic). The same change in div2 took
its differential duty from 49.77% to 50.01% (benches/div2_divide.sp,
schematic).

layout/iqdiv.py draws the block with klayout.db. The latches sit side by side
in the middle with each amplifier outboard of its own latch, the tracks run
only between them, and the tail track lies between the output tracks of each
row. A first floorplan with a shielded cross-coupling bus put 34.7 to 35.1 fF
on each CML node and did not divide at ss. The present one has 18.1 to
19.4 fF and divides there over 20 ns with 0.173 V of swing at 90.01 degrees
(benches/iqdiv_quadrature.sp, extracted). A VSS track between the I and Q
pairs cut the differential coupling from 0.84 fF to below 0.3 fF and moved the
spacing from 89.69 to 89.90 degrees at tt (extracted). The latches, amplifiers
and buffers are mirror images about the cell's centre line, and the
differential pairs are drawn ABBA.

Grounded walls of Metal3 to TopMetal1, tied to VSS, stand between the four
buffer columns and outside the outer two. Without them the inner columns had
less capacitance to ground and coupled to each other, and bench iqdiv read
91.53 and 91.18 degrees at tt (-40 and 125 C), 88.08 and 88.44 at ss and
91.28 and 90.98 at ff (extracted). With the walls the same bench read 90.42
and 89.77, 90.25 and 90.08 and 90.39 and 89.81 degrees. The clean-clone run
gives 90.20 to 90.53 degrees for row iqdiv_spacing, and the block carries
335 fF of extracted wiring.

Mismatch still spreads the spacing beyond row iq_spacing, with a sigma of
3.32 degrees at tt in the clean-clone run. A breakdown on the iqdiv schematic
with the drawn wiring added as 19 fF on each latch node and 11 fF on each
clock node (deck of bench iqdiv, mismatch seeds 1 to 30 at tt_1v20_25c,
schematic) gave these spreads:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Mismatch in
     - Spacing (deg)
     - Sigma (deg)
   * - all of iqdiv
     - 83.37 to 97.14
     - 2.50
   * - latches, clock switches and clock bias
     - 87.96 to 91.90
     - 0.82
   * - output amplifiers
     - 89.13 to 90.91
     - 0.32
   * - first buffer inverter and its feedback rppd
     - 85.21 to 95.04
     - 1.92
   * - second buffer inverter and its feedback rppd
     - 86.13 to 93.37
     - 1.39
   * - output inverter
     - 86.41 to 93.42
     - 1.17

The buffers' inverter chains set most of the spread. Inverters at 0.26 um and
twice the width gave 82.81 to 94.68 degrees (sigma 2.06) with a duty cycle of
47.16 to 51.96%, and cross-coupled P and N inverters added to that left 26 of
30 samples not dividing (same deck). Resizing trades edge rate against
matching and does not close the factor of about five in sigma, so the buffer
structure must change before rows iq_spacing and duty can be met. The budget
for that is in the plan's section Quadrature path.

Calibration windows
-------------------

fcount counts the 800 MHz TSPC output, four times finer than a count of
FDIV. Bench fcount_count reads 32 counts for a 40 ns gate at tt, ss and ff
(schematic). One count is 800 MHz/W of oscillator frequency at a window of W
LCLK cycles. With 32-cycle windows a count is 25 MHz and the first search
decisions could send the band three or more steps off, so the first five
search windows are 128 cycles and the last two 256. In the logic bench the
search ends on the band that the model's tank predicts in every parameter
set at both reference bins (model and RTL).

The gain is measured with counts at 3VDD/8 and 5VDD/8, around the lock point,
so the trim sees the local slope and not the secant of the range. Each count
is 768 cycles. Bench loop, bench spur and the model's fit apply the logic's
trim rule to the simulated oscillator through one function
(verif.measure.count_difference), which reads the window from the logic, so
they trim alike.

While FRC is high the pump forces VCP from a second ladder of eight rppd
units of about 300 ohm, powered through a PMOS head and an NMOS foot only
then and only while EN_CP is high (about 0.5 mA, none in lock or while
disabled), through wide transmission gates. The
source is 0.72, 0.85 and 0.61 kohm at the middle tap at tt, ss and ff,
against 9.5 kohm at tt from the 30 kohm reference ladder before. C2 still
charges through R2, but VCP now sits within about a tenth of C2's lag from
the first cycle, so the logic waits only GAIN_SETTLE_CYCLES (16) after a tap
change before it counts and RELEASE_SETTLE_CYCLES (64) at VDD/2 before FRC
falls. At the largest step (3/8 to 5/8 of VDD) VTUNE is within 7.6, 8.9 and
5.7 mV of its tap after 16 cycles and 1.2, 2.3 and 0.3 mV after 64 at tt, ss
and ff (benches/cp_settle.sp, schematic). The switches and the idle ladder
leak at most 9.6 nA into VCP in lock over 0.3 to 0.9 V (ss,
benches/cp_leak.sp, schematic), about 0.12 ps of static offset. While VTUNE
is forced the pump is parked (benches/cp_force.sp).

Lock detector
-------------

The detector compares the running FDIVL count with twice the LCLK count since
lock and does not restart the comparison per window. With a per-window count a
loop 0.5% low reads the exact count in about two windows of three, so LOCK
would stay high below about 0.8% of error. In the logic bench case drift_low,
with the oscillator made 0.5% low after lock, LOCK falls 1.51 us later and the
search restarts (model around the typical fit). The planted fault that
restarts the comparison every window is caught by row logic_bench.

The watchdog runs in the FDIVL domain, so it sees a stopped reference. In
case reference_stopped LOCK falls 100 ns after REF stops (model around the
typical fit). The loss condition is decoded from the next value of the count
error, so LOCK falls, the loss bit is set and the sequencer restarts on the
same LCLK edge. An earlier version set the loss bit one cycle later, and a
read in between saw neither lock nor loss.

How the figures are made
========================

``signoff run`` runs the benches at tt_1v20_25c, ss_1v14_125c and
ff_1v26_m40c. Bench osc measures the oscillator with its real loads at -40, 25
and 125 C at each corner. Bench iq runs 30 mismatch samples with fixed seeds
at each corner, and bench iqdiv runs the drawn block alone without mismatch.
The extracted iqdiv (capacitance only) replaces its schematic in every bench,
and the other blocks are schematics with junction areas and estimated wire
loads.

A 20 ns run of the whole transistor deck took 26.1 CPU seconds a simulated
nanosecond at tt_1v20_25c with 3 ps steps, so a settling run on transistors
of 300 ns or more would take over two hours a corner, and the closed loop
runs in two parts. The settling run keeps the pfd, cp, lpf, bias and refbuf
as transistors around a behavioural oscillator and divider chain fitted at
the corner, and gives the phase error, the static offset and the model
comparison. The transistor run is the whole transistor deck,
started in lock with VTUNE, VCP and the C2 node at the fitted lock voltage,
for ten reference cycles. It gives the ratio, the sign of the correction and
the power. Cold start, calibration and long runs use the loop model, which is
fitted at each corner from block benches that its own bench runs and closes
the loop edge by edge around the RTL in Icarus. The model's pump is a table of
the charge that the transistor refbuf, pfd, pump and bias deliver into the
filter in one reference cycle against the edge error (FDIV minus REFCK at the
PFD), late charge included, at one code. It comes from two runs that start
at the operating point and grow the error from zero to -300 and to +300 ps
(25 ps steps within +/-100 ps and 100 ps beyond), so that each cycle follows
cycles of nearby error as in the settling loop. Each comparison delivers the
table's charge for its error, scaled to the code in use and to VCP by the
pump's DC currents, and beyond +/-300 ps the charge grows at the gain of the
table's outer 100 ps. The linear loop that gives the bandwidth and peaking
takes the table's slope over +/-25 ps about zero error as the pump current.

The logic bench runs once, without a corner, around five parameter sets of
the loop model. Three are the fits at the corners (``make model-fit``). The
other two are written from those fits by ``python3 -m model.span``, so that
the logic also meets a band position and an oscillator gain that no corner's
fit reaches. The low-bank set is the ss fit with every band 0.57% lower and
the gain raised to 1.27 times the highest of the corners. The high-bank set
is the ff fit with every band 0.57% higher and the gain lowered to 1/1.27 of
the lowest. Both margins are the largest changes of band position and gain
in the corners' drift runs, at ss_1v14_125c cooled to -40 C. The band margin
is nearly twice the oscillator's spread over the mismatch samples of bench
iq (at most 0.31% from 6.4 GHz), and it nearly uses up the top of the slow
corner's bank, so the 200 MHz search of the low-bank set ends on band 0. No
run gives the spread of the gain under mismatch. The gain below is the local
gain at VDD/2 of the band searched at 200 MHz, and the lock cases come from
the logic bench (RTL around the loop model, clean-clone run of 96e13b8):

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 26 26

   * - Set
     - Gain
     - Band 64 at VDD/2
     - 200 MHz: band, ICP, lock time
     - 193.75 MHz: band, ICP, lock time
   * - tt_1v20_25c
     - 216.4 MHz/V
     - 6.2405 GHz
     - 41, 41, 33.41 us
     - 69, 44, 34.48 us
   * - ss_1v14_125c
     - 223.6 MHz/V
     - 5.9494 GHz
     - 3, 41, 33.09 us
     - 28, 45, 34.15 us
   * - ff_1v26_m40c
     - 197.1 MHz/V
     - 6.5517 GHz
     - 86, 43, 33.09 us
     - 118, 46, 34.15 us
   * - span_low_bank
     - 283.9 MHz/V
     - 5.9157 GHz
     - 0, 33, 33.09 us
     - 24, 36, 34.48 us
   * - span_high_bank
     - 155.3 MHz/V
     - 6.5888 GHz
     - 91, 54, 33.09 us
     - 123, 59, 34.48 us

Every case locked on a band within two steps of the target with the ICP that
the trim rule gives.

ngspice has no periodic noise analysis and its devices are silent in
transient. The jitter and phase-noise figures are therefore estimates. Block
noise from .noise at the cycle's bias points is combined with the
oscillator's impulse sensitivity function through the loop's transfer
functions and integrated from 10 kHz to 100 MHz at both outputs, with the
reference taken as -150 dBc/Hz. The reference spur comes from the schematic
pump, filter and PFD in lock with the oscillator's measured gain.

Each block's shortest bench was also run once outside CI at the crossings of
the specification's ranges: slow and cold, fast and hot at 1.14 V, and slow
or fast transistors against the opposite passives (``make crossings``,
doc/crossings.rst). Every block held there except the pump, whose two cases
are described under its design choice.

Where the limits stand
----------------------

The limits are the specification's and are locked. Only the last line
``SIGNOFF PASS`` of ``signoff run`` means signed off. ``SIGNOFF OPEN`` means
that every failing item stands in signoff/pending. Rows iq_spacing and duty
are unmet and stand there with their attempts, as do the pump's match at the
fast and hot crossing and the review cases not yet built. A stretch row is
printed and gates nothing.
