# Calibration logic

The logic block (top module `pll_logic`) starts the PLL from reset, picks the oscillator band, trims the pump current to the band's measured gain and watches the lock. It runs on LCLK, the reference divided by 2, except for a Gray counter and a watchdog that run on the falling edges of FDIVL. The sources are `pll_logic.sv` (registers and reset), `calibration.sv` (sequencer, band search, gain measurement and trim), `lock_detect.sv` (lock detection and watchdog) and `sync_bit.sv`.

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
| LOCK | out | 1 | loop locked |
| ERR | out | 1 | calibration failed, no band reaches the reference |
| REG_ADDR | in | 4 | register address |
| REG_WDATA | in | 16 | write data |
| REG_WE | in | 1 | write enable |
| REG_RDATA | out | 16 | read data, registered |

Every output except LOCK comes straight from an LCLK flip-flop. The register bus is sampled on the rising edge of LCLK, and REG_RDATA holds the register addressed at the previous rising edge. The first write that takes effect is the one sampled on the third LCLK rising edge after RST_N rises.

## Start-up and calibration

After reset the enables are raised, the pump is parked with FRC high, VTUNE is forced to VDD/2 and BAND starts at 64. Every count follows the same pattern: CLR is released, GATE is high for W cycles, and Q is read three cycles after GATE falls. With the loop at 32 times the reference the count is 8W.

The band is found by a seven-step binary search, MSB first, with windows of 128, 128, 128, 128, 128, 256 and 256 cycles. A higher code adds bank capacitance, so a count above 8W keeps the bit under test and a count at or below 8W clears it. The search ends on the highest code whose frequency at VDD/2 is still above the target. If it ends at band 0 or 127, one more 256-cycle count is taken there, and ERR is set when that count is more than 5 counts (two band steps of about 8 MHz) from 2048. The sequencer then stops with the pump parked until a restart.

The gain is measured with VTUNE forced to 3VDD/8 and then 5VDD/8, a 768-cycle count at each (N3 and N5). VTUNE is then forced back to VDD/2 and ICP is set to round(K / (N5 - N3)), with halves rounded up and the result held to 1..63. A difference of zero or less gives 63 and sets the gain fault bit. Each count at a new tap starts only after 185 cycles (five time constants of the forced node, about 0.37 us each), and FRC falls the same time after the return to VDD/2. FSEL is always 00 when FRC falls, so the pump is released together with VTUNE.

| Step | LCLK cycles | Time at 200 MHz |
|---|---|---|
| start | 51 | 0.51 us |
| band search, 7 windows | 1194 | 11.94 us |
| end-band check (band 0 or 127 only) | 262 | 2.62 us |
| count at 3VDD/8, settling included | 959 | 9.59 us |
| count at 5VDD/8, settling included | 959 | 9.59 us |
| return to VDD/2 and trim | 186 | 1.86 us |
| lock detection, four windows | 128 | 1.28 us |
| total without the check | 3477 | 34.8 us |

## Lock detection

A 12-bit Gray counter counts falling edges of FDIVL in its own domain, and LCLK samples it through two flip-flops. In lock the FDIVL falling edges sit half a reference period from every LCLK edge, and every LCLK cycle sees exactly two of them. The detector adds the count of each cycle less two to a running error. Before lock the error is checked at the end of every 32-cycle window and cleared if it is not zero. After four windows in a row with no error, LOCK rises and the error is no longer cleared, so it holds the whole count difference since lock. LOCK falls when the error reaches plus or minus two. A loop 0.5% off frequency is caught within about 2 us this way, where a per-window count would miss it.

The watchdog counts FDIVL cycles since the last toggle of an LCLK-domain flip-flop, sampled through two FDIVL flip-flops. After 16 cycles with no toggle it raises a stall flag that gates LOCK low directly, since the LCLK domain is frozen at that point. When LCLK returns, the stall is handed back through a toggle handshake, which clears the stall flag only after the LCLK side has dropped its own lock bit.

Any loss of lock sets the sticky loss bit and sends the sequencer back to the start of the band search, which also recovers a change of reference bin. If LOCK has not risen 1024 cycles after the pump is released, the search is restarted as well.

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
| 0x5 | SEARCH_COUNT | [13:0] | 0 | r | last count of the search or end-band check |
| 0x6 | COUNT_LOW | [13:0] | 0 | r | N3, count at 3VDD/8 |
| 0x7 | COUNT_HIGH | [13:0] | 0 | r | N5, count at 5VDD/8 |
| 0x8 | STATUS | [0] | 0 | r | lock |
| | | [1] | 0 | r | error |
| | | [2] | 0 | r, write 1 to clear | loss of lock since last cleared |
| | | [3] | 0 | r | gain fault, N5 not above N3 |
| | | [7:4] | 0 | r | sequencer state |
| 0x9 to 0xF | | | 0 | r | unused |

Unlisted bits read 0 and ignore writes. The sequencer runs only while all three enable bits are set, and sits idle with the pump parked otherwise. In manual mode BAND and ICP take the manual codes, FRC is low, and lock detection runs without the search. Leaving manual mode, or writing the restart bit, starts a new calibration. The sequencer states are 0 idle, 1 search, 2 end-band check, 3 count at 3VDD/8, 4 count at 5VDD/8, 5 trim, 6 tracking, 7 error and 8 manual.

## Parameters

| Parameter | Default | Use |
|---|---|---|
| K | 3300 | trim constant: ICP = round(K / (N5 - N3)), set from the model so that the trimmed loop sits near 7.6 MHz |
| START_CYCLES | 50 | wait after reset before the first search count |
| SETTLE_CYCLES | 185 | wait after every change of the forced tap |

The waits are counted in LCLK cycles. SETTLE_CYCLES gives five time constants of the forced node at 200 MHz and a little more at 193.75 MHz, so a reference above 200 MHz needs a larger value.

## Timing exceptions

The flow's constraints time LCLK at 10 ns (200 MHz reference) and FDIVL at 5 ns, with the FDIVL registers on its falling edge. No path between the two domains is cut. Each crossing ends on the first flip-flop of a two-flip-flop synchroniser and is held to one FDIVL period of data path (set_max_delay -ignore_clock_latency, 5 ns) with its hold check removed, so that the Gray count bits land within one count of each other and every handshake keeps its latency.

| Crossing | Launched by | Captured by |
|---|---|---|
| Gray count | FDIVL counter | LCLK synchroniser |
| stall request | FDIVL watchdog | LCLK synchroniser |
| acknowledge | LCLK handshake | FDIVL synchroniser |
| LCLK toggle | LCLK flip-flop | FDIVL watchdog synchroniser |
| reset release | RST_N | reset synchroniser of each domain |

RST_N is asserted asynchronously, and its paths into the four synchroniser flip-flops are held to 5 ns. Q is static for three LCLK cycles before it is read, so its paths into the count register are held to one LCLK period without a hold check. LOCK is the AND of an LCLK flip-flop and the FDIVL-domain stall flag and has no clock of its own, so its paths are held to 5 ns from either flip-flop.

The outputs to the analog blocks (BAND, ICP, FRC, FSEL, the enables, GATE, CLR and ERR) must settle within half the LCLK period after the rising edge, which leaves the other half to the blocks.

The register bus is timed against LCLK at the logic's port, at the slow and fast corners with the 5% derate. A user launches the bus from LCLK and captures REG_RDATA on LCLK.

| Parameter | Signals | Min | Max | Unit |
|---|---|---|---|---|
| setup time to the LCLK rising edge | REG_ADDR, REG_WDATA, REG_WE | 3.5 | | ns |
| hold time from the LCLK rising edge | REG_ADDR, REG_WDATA, REG_WE | 0 | | ns |
| clock to output from the LCLK rising edge | REG_RDATA | 0.2 | 2.5 | ns |
