# Calibration logic

The logic block (top module `pll_logic`) starts the PLL from reset, picks the oscillator band, trims the pump current to the band's measured gain and watches the lock. It runs on LCLK, the reference divided by 2, except for a Gray counter, a gap detector, a watchdog and the LOCK flip-flop, which run on the falling edges of FDIVL. The sources are `pll_logic.sv` (registers and reset), `calibration.sv` (sequencer, band search, gain measurement and trim), `lock_detect.sv` (lock detection, gap detector and watchdog) and `sync_bit.sv`.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| LCLK | in | 1 | logic clock, REF / 2 (100 MHz at 200 MHz) |
| FDIVL | in | 1 | feedback divider output, logic buffer |
| RST_N | in | 1 | asynchronous reset, active low, released synchronously to LCLK |
| BAND | out | 7 | oscillator capacitor bank code |
| ICP | out | 6 | pump current code |
| FRC | out | 1 | force VTUNE to the tap selected by FSEL and park the pump |
| FSEL | out | 2 | forced tap: 00 and 11 VDD/2, 01 3VDD/8, 10 5VDD/8 |
| EN_BIAS, EN_VCO, EN_CP | out | 1 each | block enables |
| GATE | out | 1 | fcount gate, high for exactly W LCLK cycles |
| CLR | out | 1 | fcount clear, high except around a count |
| Q | in | 14 | fcount result, read three LCLK cycles after GATE falls |
| LOCK | out | 1 | loop locked, set by an FDIVL flip-flop and cleared asynchronously |
| ERR | out | 1 | calibration failed, no band reaches the reference or the search missed twice |
| REG_ADDR | in | 4 | register address |
| REG_WDATA | in | 16 | write data |
| REG_WE | in | 1 | write enable |
| REG_RDATA | out | 16 | read data, registered |

Every output except LOCK comes straight from an LCLK flip-flop. The register bus is sampled on the rising edge of LCLK, and REG_RDATA holds the register addressed at the previous rising edge. The first write that takes effect is the one sampled on the third LCLK rising edge after RST_N rises.

## Start-up and calibration

After reset the enables are raised, the pump is parked with FRC high, VTUNE is forced to VDD/2 and BAND starts at 64. Every count follows the same pattern: CLR is released, GATE is high for W cycles, and Q is read three cycles after GATE falls. With the loop at 32 times the reference the count is 8W.

The band is found by a seven-step binary search, MSB first, with windows of 128, 128, 128, 128, 128, 256 and 256 cycles. A higher code adds bank capacitance, so a count above 8W keeps the bit under test and a count at or below 8W clears it. The search ends on the highest code whose frequency at VDD/2 is still above the target.

Each search count is also held to the distance that the remaining steps can still cover. When bit b is under test, a correct search keeps the target within 2^b band steps of the band being counted, and a band step is taken as at most W/80 counts (10 MHz at 200 MHz, against 8.9 MHz at most in the parameter sets in tests/cases). A count that misses 8W by more than 2^b W/80 plus 2 counts is a miss. The check is left out in the direction of an end of the bank while every bit so far has been cleared (towards band 0) or kept (towards band 127), because a reference outside the bank must still end the search at that end. A change of reference bin in the middle of the search leaves the earlier bits wrong, and in the logic bench this check found them within three windows, where the verifying count alone finds them only after the last window.

| Bit under test | W | Largest distance from 8W, counts |
|---|---|---|
| 6 | 128 | not checked |
| 5 | 128 | 53 |
| 4 | 128 | 27 |
| 3 | 128 | 14 |
| 2 | 128 | 8 |
| 1 | 256 | 8 |
| 0 | 256 | 5 |

After the search one more 256-cycle count is taken at the chosen band, in two halves. It is a miss when it is more than 5 counts (two band steps of about 8 MHz) from 2048. The first miss of a calibration, in the search or in the verifying count, starts the search again at once from band 64, without the start wait because VTUNE is still forced to VDD/2. A second miss sets ERR. A miss of the verifying count at band 0 or 127 sets ERR at once, since a second search would end at the same band. The sequencer then stops in the error state with the pump parked until a restart.

A reference gap during a count stretches its window, so such windows are counted again. A gap detector in the FDIVL domain counts FDIVL cycles since the last toggle of an LCLK flip-flop and reports more than three of them to the LCLK domain through a toggle and a two-flip-flop synchroniser. A gap or a watchdog stall reported between CLEAR and the decision marks the window as broken, and the window is repeated at the same band and tap with no further wait, because the forced node holds its tap through a stop. Only a stall in tracking restarts the search. The detector relies on FDIVL running below 1.5 times the reference during calibration, which holds over the bank for both bins in the parameter sets (at most 1.14 times).

A single missing reference edge adds one FDIVL cycle to one LCLK period, which the detector cannot tell from the phase slip of an oscillator a fraction of a percent off frequency (doc/failures/missing-edge-three-fdiv-cycles.md). The verifying count (VERIFY_WINDOW, 256) and each gain count (GAIN_WINDOW, 768) are therefore taken in two halves of equal length. At a forced VTUNE two halves agree within one count, and a missing edge lengthens its half by a reference period, four counts. A half completes the count when it lies within HALF_MATCH (2) counts of either of the two halves before it. Otherwise it is kept with the one before it and another half is counted, so one long half in either position costs one half, and a count still moving with the forced node completes once two halves in a row agree. The whole count is the sum of the pair. In the search a missing edge cannot be told from an oscillator off target, and the verifying count catches what it spoils.

The gain is measured with VTUNE forced to 3VDD/8 and then 5VDD/8, a 768-cycle count at each in two halves (N3 and N5). VTUNE is then forced back to VDD/2 and ICP is set to round(K / (N5 - N3)), with halves rounded up and the result held to 1..63, by a restoring division of one quotient bit a cycle (seven cycles, the first finding 64 or more), and written to ICP in the eighth. A difference of zero or less gives 63 and sets the gain fault bit. A trim that ends at code 1 or 63, after a gain fault too, sets the saturation bit of STATUS. The bit is cleared when a calibration is started by reset, a restart, setting the enables again or leaving manual mode. A search after a loss of lock keeps it until its own trim ends, so that a saturated trim which never locks still shows between the retries. Each count at a new tap starts GAIN_SETTLE_CYCLES (16) after the tap changes, and FRC falls RELEASE_SETTLE_CYCLES (64) after ICP is written, so the DAC has settled at the new code. FSEL is always 00 when FRC falls, so the pump is released together with VTUNE. On every path, manual mode included, FRC also stays high until PUMP_START_CYCLES (400) have passed with EN_BIAS and EN_CP both high: the pump needs up to 1.2 us to start, and C2, which a disabled pump leaves floating, needs about 4 us of forcing through R2 to come back from near a rail.

| Step | LCLK cycles | Time at 200 MHz |
|---|---|---|
| start | 51 | 0.51 us |
| band search, 7 windows | 1194 | 11.94 us |
| verifying count, two halves | 268 | 2.68 us |
| count at 3VDD/8, settling included | 796 | 7.96 us |
| count at 5VDD/8, settling included | 796 | 7.96 us |
| trim and release wait | 72 | 0.72 us |
| lock detection, four windows | 128 | 1.28 us |
| total | 3305 | 33.05 us |
| one repeated window or half | 134, 262 or 390 | 1.34, 2.62 or 3.90 us |

At 193.75 MHz every step takes 200/193.75 times as long, so the total is 34.1 us, and 38.2 us with one gain half repeated.

## Lock detection

A 12-bit Gray counter counts falling edges of FDIVL in its own domain, and LCLK samples it through two flip-flops. In lock the FDIVL falling edges sit half a reference period from every LCLK edge, and every LCLK cycle sees exactly two of them. The detector adds the count of each cycle less two to a running error. Before lock the error is checked at the end of every 32-cycle window and cleared if it is not zero. After four windows in a row with no error the lock bit rises.

In lock an error of one count is a slip, such as one missing reference edge, which delays LCLK by one reference period while the loop keeps its phase. Every count error in lock is counted in SLIP_COUNT, the one that drops LOCK included. After a slip the running error is taken again from zero, and a slip window of SLIP_WINDOWS (32) windows of 32 cycles opens. The lock bit falls on an error of two counts in one cycle, on a second slip while the slip window is open, or on the watchdog. A loop 0.5% off frequency slips every 100 cycles, so it loses lock on its second slip, within about 2 us. A frequency error below about 0.05% slips less often than once a slip window and is only counted.

The LOCK port is a flip-flop on the falling edge of FDIVL. It is set from the lock bit through a two-flip-flop synchroniser, so it cannot glitch high, and cleared asynchronously by RST_N and by the lock bit falling. The clear is released while the synchroniser still holds zero. When the oscillator is disabled in lock, FDIVL stops, the Gray count stops, the LCLK side sees an error of two counts within three cycles and LOCK falls with the lock bit.

The watchdog counts FDIVL cycles since the last toggle of an LCLK-domain flip-flop, sampled through two FDIVL flip-flops. After 16 cycles with no toggle it raises a stall flag, which clears the LOCK flip-flop on the next FDIVL edge, since the LCLK domain is frozen at that point. When LCLK returns, the stall is handed back through a toggle handshake, which clears the stall flag only after the LCLK side has dropped its lock bit.

Any loss of lock sets the sticky loss bit. A loss seen by the count error forces VTUNE back to VDD/2, parks the pump and, START_CYCLES later, takes the verifying count at the present band. If it holds, the pump is released at once with the band and ICP kept, and lock returns within about 5 us. If it misses, as after a change of reference bin, the band search starts at once, with no earlier miss on record. A stall in tracking restarts the search directly, and so does LOCK not rising 1024 cycles after the pump is released.

## Registers

| Address | Name | Bits | Reset | Access | Contents |
|---|---|---|---|---|---|
| 0x0 | CONTROL | [0] | 1 | rw | EN_BIAS enable |
| | | [1] | 1 | rw | EN_VCO enable |
| | | [2] | 1 | rw | EN_CP enable |
| | | [3] | 0 | rw | manual mode |
| | | [4] | 0 | w, reads 0 | restart calibration |
| 0x1 | MANUAL_BAND | [6:0] | 0x40 | rw | band in manual mode |
| 0x2 | MANUAL_ICP | [5:0] | 0x23 | rw | pump code in manual mode |
| 0x3 | BAND | [6:0] | 0x40 | r | band in use |
| 0x4 | ICP | [5:0] | 0x23 | r | pump code in use |
| 0x5 | SEARCH_COUNT | [13:0] | 0 | r | last completed count of the search or of the verifying count |
| 0x6 | COUNT_LOW | [13:0] | 0 | r | N3, count at 3VDD/8 |
| 0x7 | COUNT_HIGH | [13:0] | 0 | r | N5, count at 5VDD/8 |
| 0x8 | STATUS | [0] | 0 | r | lock bit of the LCLK domain |
| | | [1] | 0 | r | error |
| | | [2] | 0 | r, write 1 to clear | loss of lock since last cleared |
| | | [3] | 0 | r | gain fault, N5 not above N3 |
| | | [7:4] | 0 | r | sequencer state |
| | | [8] | 0 | r | trim saturated, the last trim ended at code 1 or 63 |
| 0x9 | SLIP_COUNT | [7:0] | 0 | r, any write clears | count errors seen in lock, the one that drops LOCK included, held at 255 |
| 0xA to 0xF | | | 0 | r | unused |

Unlisted bits read 0 and ignore writes. The sequencer runs only while all three enable bits are set, and sits idle with the pump parked otherwise. In manual mode BAND and ICP take the manual codes, FRC falls once the pump has had PUMP_START_CYCLES, and lock detection runs without the search. Leaving manual mode, or writing the restart bit, starts a new calibration. The sequencer states are 0 idle, 1 search, 2 verifying count, 3 count at 3VDD/8, 4 count at 5VDD/8, 5 trim, 6 tracking, 7 error and 8 manual. SLIP_COUNT is kept through recalibrations and cleared only by reset or a write, and a write in the cycle of a slip clears it.

## Parameters

| Parameter | Default | Use |
|---|---|---|
| K | 2590 | trim constant: ICP = round(K / (N5 - N3)), set from the model so that the trimmed loop sits near 7.8 MHz |
| START_CYCLES | 50 | wait after reset before the first search count, or after a loss of lock before the count at the present band |
| GAIN_SETTLE_CYCLES | 16 | wait before each gain count after the forced tap changes |
| RELEASE_SETTLE_CYCLES | 64 | wait after the ICP write before FRC falls |

The waits are counted in LCLK cycles. The pump forces VCP through a low-impedance tap source, so VCP, and through R3 VTUNE, sits within about a tenth of the lag of C2 from the first cycle and a gain count needs no wait for C2. Before the release the loop waits about 2.5 time constants of C2 through R2, so that it starts close to mid-rail.

The calibration block also holds PUMP_START_CYCLES (400), VERIFY_WINDOW (256), GAIN_WINDOW (768), HALF_MATCH (2), ERR_COUNTS (5, the verifying count's limit), STEP_DIVISOR (80) and REACH_SPARE (2), which set the search counts' limits, and ACQUIRE_CYCLES (1024). The lock detector holds WINDOW (32), EXACT_WINDOWS (4), SLIP_WINDOWS (32), GAP_CYCLES (3) and WATCHDOG_CYCLES (16).

## Timing exceptions

The flow's constraints time LCLK at 10 ns (200 MHz reference) and FDIVL at 5 ns, with the FDIVL registers on its falling edge. No path between the two domains is cut. Each crossing ends on the first flip-flop of a two-flip-flop synchroniser and is held to one FDIVL period of data path (set_max_delay -ignore_clock_latency, 5 ns) with its hold check removed, so that the Gray count bits land within one count of each other and every handshake keeps its latency.

| Crossing | Launched by | Captured by |
|---|---|---|
| Gray count | FDIVL counter | LCLK synchroniser |
| stall request | FDIVL watchdog | LCLK synchroniser |
| gap toggle | FDIVL gap detector | LCLK synchroniser |
| acknowledge | LCLK handshake | FDIVL synchroniser |
| LCLK toggle | LCLK flip-flop | FDIVL watchdog synchroniser |
| lock bit | LCLK lock detector | FDIVL synchroniser of the LOCK flip-flop |
| loss of lock | LCLK lock bit and RST_N | asynchronous clear of the LOCK flip-flop |
| reset release | RST_N | reset synchroniser of each domain |

RST_N is asserted asynchronously, and its paths into the four synchroniser flip-flops and into the clear of the LOCK flip-flop are held to 5 ns. The path from the lock bit into that clear is held to 5 ns as well, with no removal check, since the clear is released while the flip-flop's input is still low. Q is static for three LCLK cycles before it is read, so its paths into the count register are held to one LCLK period without a hold check. LOCK leaves an FDIVL flip-flop, and its path to the port is held to 5 ns.

The outputs to the analog blocks (BAND, ICP, FRC, FSEL, the enables, GATE, CLR and ERR) must settle within half the LCLK period after the rising edge, which leaves the other half to the blocks.

The register bus is timed against LCLK at the logic's port, at the slow and fast corners with the 5% derate. A user launches the bus from LCLK and captures REG_RDATA on LCLK.

| Parameter | Signals | Min | Max | Unit |
|---|---|---|---|---|
| setup time to the LCLK rising edge | REG_ADDR, REG_WDATA, REG_WE | 3.5 | | ns |
| hold time from the LCLK rising edge | REG_ADDR, REG_WDATA, REG_WE | 0 | | ns |
| clock to output from the LCLK rising edge | REG_RDATA | 0.2 | 2.5 | ns |

## Logic bench cases in the search

The logic bench (`python3 -m verif.bench`) runs a change of reference bin and a reference gap at three points of the first band search each, and each point is its own required case. The bin change cases pass when LOCK rises and holds on the right band within 40 us of the change, and the gap cases when LOCK does so within 40 us of the release of RST_N with the window of the gap counted again.

| Case | Window of the search | Event |
|---|---|---|
| bin_change_search_msb | MSB, at 90% | 200 to 193.75 MHz |
| bin_change_search_middle | fourth, at 50% | 200 to 193.75 MHz |
| bin_change_search_last | last, at 60% | 193.75 to 200 MHz |
| reference_gap_search_msb | MSB, at 50% | 60 ns gap at 200 MHz |
| reference_gap_search_middle | fourth, at 30% | 35 ns gap at 193.75 MHz |
| reference_gap_search_last | last, at 95% | 25 ns gap at 200 MHz |

## Logic bench cases of disturbances, release and relock

Each disturbance case runs the typical parameter set with one disturbance of the reference in a window of the first calibration and passes when the spoiled window or half is counted again, the band is searched once, and LOCK rises and holds within 40 us of the release of RST_N (40 us plus the stop for a stop). The missing-edge cases also need the trim code of the same seed undisturbed; the undisturbed run is made once for each of the two seeds.

| Case | Window | Event |
|---|---|---|
| edge_verify_first | verifying count, first half, at 40% | missing edge at 200 MHz |
| edge_verify_second | verifying count, second half, at 75% | missing edge at 193.75 MHz |
| edge_gain_low_first | 3VDD/8, first half, at 50% | missing edge at 200 MHz |
| edge_gain_low_second | 3VDD/8, second half, at 15% | missing edge at 193.75 MHz |
| edge_gain_high_first | 5VDD/8, first half, at 85% | missing edge at 193.75 MHz |
| edge_gain_high_second | 5VDD/8, second half, at 50% | missing edge at 200 MHz |
| gap_gain_low | 3VDD/8, second half, at 60% | 60 ns gap at 200 MHz |
| gap_gain_high | 5VDD/8, first half, at 30% | 30 ns gap at 193.75 MHz |
| stall_search_second | second search window, at 50% | 2 us stop at 193.75 MHz |
| stall_search_last | sixth search window, at 90% | 150 ns stop at 200 MHz |
| stall_verify | verifying count, second half, at 20% | 2 us stop at 200 MHz |
| stall_gain_low | 3VDD/8, first half, at 50% | 2 us stop at 193.75 MHz |
| stall_gain_high | 5VDD/8, second half, at 95% | 400 ns stop at 200 MHz |

Case manual_release enters manual mode from the disabled state with one write, then clears EN_CP and sets it again, and passes when FRC falls at least 1.2 us after EN_CP rises each time. Cases relock_after_loss_200 and relock_after_loss_193p75 leave out two reference edges 0.43 and 2.6 us apart in lock and pass when LOCK returns within 15 us of its fall on the same band, with no search, and SLIP_COUNT reads 2. The bench's harness also flags any release of the pump less than RELEASE_SETTLE_CYCLES after an ICP change.

Cases edge_gain_low_first and edge_gain_high_second are listed misses: they end one code below the undisturbed run, with N5 - N3 one count higher, because the missing edge delays every later gate by a reference period against the 800 MHz output and that seed's N5 - N3 lies near a rounding step. The bench prints them as listed misses and leaves them out of required_failures only while that is their sole problem.
