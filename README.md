# topquadclock

topquadclock is a 6.4 GHz integer-N charge-pump PLL on IHP SG13G2. It gives
0 and 90 degree 3.2 GHz CMOS clocks to the DQ and DQS strobe path of a
6.4 Gb/s DRAM PHY. An npn13G2 LC oscillator with a 7-bit capacitor bank runs
at twice the output, and a CML divide-by-2 makes the quadrature pair. The
ratio is fixed at 32, so a 200 MHz reference gives 6.4 GHz and a 193.75 MHz
reference gives 6.2 GHz. The loop bandwidth is trimmed to about 7.8 MHz, from a 1.2 V
supply (plus or minus 5%) over -40 to 125 C. The quadrature divider with its
four CML-to-CMOS buffers (iqdiv) is drawn, and its extracted netlist takes the
place of its schematic in every bench.

```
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
```

## Results

The table gives every row of the specification with the worst figure over
the corners it is judged at (tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c
unless the row names one), the run that made it and what it comes from. The
figures come from `make test` (`signoff run` of signoff/iqdiv.toml and
signoff/topquadclock.toml) on a clean clone, with iqdiv extracted from
build/layout/iqdiv.gds (capacitance only) in every bench, at commit 96e13b8.
That run (`.ci/run`, empty HOME) took 1847 s and 152.1 CPU minutes on eight
cores and exited 0: signoff/iqdiv.toml ended SIGNOFF PASS and
signoff/topquadclock.toml SIGNOFF OPEN, with every failing item on the
pending list (rows iq_spacing, duty and pump_pulse_gain, and the planted
fault spur_c1_to_vtune, which is not caught). A run of 9f5774c, which changed
documents and two test helpers, gave the same figures in 1876 s and 155.5 CPU
minutes. The 150 CPU minutes that CI may use are not held (145.6 to 170.4 on
the last runs), and that stands in signoff/pending. The oscillator, iq and iqdiv figures equal those of the
clean-clone run of 50b5d94, whose blocks they use.

| Row | Figure | Worst (per corner tt / ss / ff) | Limit | Run | From |
|---|---|---|---|---|---|
| tuning_low | osc.f_low_ghz | 6.0860 GHz (ff, -40 C) | at most 6.15 GHz | bench osc, bank end at 0.3 V, -40/25/125 C | schematic oscillator, extracted iqdiv |
| tuning_high | osc.f_high_ghz | 6.4966 GHz (ss, 125 C) | at least 6.45 GHz | bench osc, bank end at 0.9 V | as above |
| band_overlap | osc.overlap_pct | 1620% of a step at the MSB join (ff, 125 C) | at least 30% | bench osc (every pair, schematic iqdiv: least 1251%, `make osc-sweep`, doc/oscillator_bands.rst) | as above |
| bandwidth | model.bw_mhz | 7.968 / 7.009 / 8.349 MHz at 200 MHz, 7.627 / 6.883 / 8.673 MHz at 193.75 MHz | 6 to 10 MHz | bench model, after the logic's trim (codes 41 / 42 / 42 and 44 / 45 / 47) | model fitted from schematic blocks and the extracted iqdiv |
| peaking | model.peaking_db | 1.52 dB (ss, 200 MHz) | at most 2 dB | bench model | as above |
| jitter | model.jitter_ps | 0.74 ps (ss, 3.2 GHz) | at most 2 ps | bench model; an estimate from .noise and the impulse sensitivity function, reference taken as -150 dBc/Hz | model with schematic noise sources |
| lock_time | model.lock_us | 34.48 us (tt and ff, 193.75 MHz) | at most 40 us | bench model, logic in Icarus around the corner's fit, from reset | model and RTL |
| ref_spur | spur.spur_dbc | -60.61 dBc (ss) | at most -40 dBc (stretch -45) | bench spur, pump in lock at band 2, code 42 | schematic pfd, cp, lpf, bias, refbuf; oscillator gain with the extracted iqdiv |
| lock_typical, lock_corners | loop.phase_error_ps | 0.330 / 0.484 / 0.190 ps | at most 10 ps | bench loop, settling run (600 ns from a 190 ps error) | schematic pfd, cp, lpf, bias, refbuf; behavioural oscillator and dividers fitted at the corner |
| static_offset | loop.offset_ps | 5.02 / 2.03 / 1.52 ps | at most 25 ps | bench loop, settling run | as above |
| ratio_typical, ratio_corners | loop.ratio | 32.0009 / 31.9906 / 31.9969 | 31.99 to 32.01 | bench loop, transistor run (10 cycles started in lock, first edge aimed 3 ps early) | whole transistor deck, iqdiv extracted |
| correction | loop.correction_sign | 1 / 1 / 1 | 1 | bench loop, transistor run | as above |
| static_offset_drift | model.offset_drift_ps | 14.12 / 17.83 / 8.58 ps | at most 25 ps | bench model, pump pulse bench started at VCP 0.35 and 0.85 V | schematic refbuf, pfd, cp, lpf and bias, fitted in the model's block runs |
| pump_pulse_gain | pump.pulse_gain | out of reach: 0.785 / 0.758 / 0.794, at code 63 | at least 0.85 | bench pump, second cycle of a pulse through the real pfd into the real filter, codes 25, 39 and 63 | schematic pfd, cp, lpf |
| bandwidth_centred | model.bw_mhz | 6.883 to 8.673 MHz | 6.8 to 8.8 MHz | bench model, as row bandwidth | as row bandwidth |
| model_agreement | loop.model_error_pct | 6.70 / 9.34 / 4.28% | at most 20% | bench loop, model with the pump's charge table against the settling run cycle by cycle (23.12% at ss in the run of b43d064, with the first pump and a fit of pulse shares) | model against the settling run |
| power | loop.power_mw | 13.00 mW (tt; 10.47 at ss, 15.29 at ff) | at most 30 mW (stretch 18 mW) | bench loop, transistor run | whole transistor deck, iqdiv extracted |
| iq_spacing | iq.phase_deg | missed: 84.89 to 95.28 deg at tt, 85.92 to 95.02 at ff (sigma 3.32 and 3.06), 71.28 to 115.71 at ss (29 samples; sample 25 skips a cycle) | 88.5 to 91.5 deg, every sample | bench iq, 30 mismatch samples a corner, oscillator at the band nearest 6.4 GHz | extracted iqdiv, schematic oscillator and loads |
| duty | iq.duty_pct | 49.34 to 50.86% at tt, 50.47 to 51.09% at ff; missed at ss (37.11 to 56.30% in the 29 samples that divide) | 48 to 52%, every sample | bench iq, the same runs | as above |
| iqdiv_spacing | iqdiv.phase_deg | 90.53 deg (tt, -40 C); 90.53 / 90.25, 90.39 / 90.20, 90.35 / 90.21 at -40 / 125 C (at ss the block still wobbles by about 0.5 degree, doc/failures/iqdiv-block-slow-cold-settle.md) | 88.5 to 91.5 deg | bench iqdiv in signoff/iqdiv.toml, the block alone at 6.4 GHz, no mismatch | extracted iqdiv |
| logic_bench | logic.required_failures | 0 of 43 cases, with 2 listed misses (edge_gain_low_first and edge_gain_high_second, in signoff/pending) | 0 | logic bench, cocotb in Icarus around five parameter sets | RTL and model |
| logic_reset | logic.reset_unknown_outputs | 0 | 0 | logic bench, reset test in Icarus | RTL |
| logic_setup | flow.setup_slack_ns | 0.2755 ns | at least 0 ns | bench flow, ORFS on sg13g2_stdcell, 5% derate early and late, one Liberty corner at a time | routed logic, OpenRCX parasitics |
| logic_hold | flow.hold_slack_ns | 0.1151 ns | at least 0 ns | bench flow | as above |
| logic_route | flow.route_violations | 0 | 0 | bench flow, detailed route | routed logic |

Rows iq_spacing and duty are open in signoff/pending with their attempts.
The drawn block without mismatch holds its spacing within 0.53 degrees of 90,
but the mismatch of the buffers' inverter chains spreads the spacing by about
3 degrees (one sigma) at tt and ff and far more at ss. There 29 of 30 samples
divide cleanly since the clock switches rest at 0.54 mA (a narrower clock
replica), where 14 of 30 did not at 0.42 mA with the drawn wiring. Bench iq at
the low bin (`make iq-low`, typical corner, 30 samples, extracted, band 70,
the oscillator at 6.20 GHz in sample 1, window then at 4.75 ns, clock
switches at 0.54 mA) gave 84.83 to 95.31 degrees (sigma 3.27) and a duty cycle
of 49.35 to 50.83%, much as at 6.4 GHz.

The logic's figures come from the same clean-clone run (bench flow). The
routed logic holds 3640 cells with 52625 um2 of cell area (2626 cells and
41011 um2 before the counts in halves, the relock and the trim's division), and its register
bus is timed against LCLK (3.5 ns setup, 0 ns hold, REG_RDATA valid 0.2 to
2.5 ns after the edge), as the [datasheet](doc/datasheet.rst) states.

The project's own rows, in signoff/topquadclock.toml, guard the oscillator
(bench osc, schematic oscillator with the extracted iqdiv, every corner at
-40, 25 and 125 C): least tail VDS 0.1456 V (at least 0.12 V), largest
base-collector forward voltage 0.350 V (at most 0.4 V), largest over smallest
segment gain 2.16 (at most 2.5), and a band chosen at one temperature extreme
still locks 133.4 mV inside 0.3 to 0.9 V at the other (at least 0 mV).
Two more keep the slow and cold crossing of the pump (bench pump at ss and
1.14 V moved to -40 C, schematic, same run): up and down currents within
1.37% over VCP 0.3 to 0.9 V and codes 25 to 63 (at most 1.5%), and 5.1 pA
from the disabled pump into VCP (at most 1.1 nA), now with FRC high as the
logic drives a disabled channel. Row pump_disabled_supply holds the disabled
pump's whole supply current with EN low and FRC high to 0.52 / 0.68 /
0.62 uA at tt / ss / ff (at most 10 uA; bench pump, schematic, same run). Row pump_pulse_gain stands
out of reach with its three attempts (doc/failures/cp-pulse-gain-*.md), and
row bandwidth_centred keeps the trimmed bandwidth clear of row bandwidth's
ends.

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges (`make crossings`, doc/crossings.rst), with the pump
before its output cascodes, which was not run there again. Every block held
except the pump: at ss and -40 C the disabled pump left its up-source gate
floating (now held at VDD, and kept as the rows above), and at ff, 1.14 V and
125 C its up and down currents differed by 1.58% at code 25 and 0.9 V.

The drawn iqdiv (layout/iqdiv.py, `make layout`) is 75.4 by 82.05 um
(6187 um2), with 335 fF of extracted wiring. Its latches, output amplifiers
and buffers are mirror images about the cell's centre line, the differential
pairs are drawn ABBA, and grounded walls separate the four buffer columns.
signoff/iqdiv.toml checks it with the kit's KLayout DRC deck and with
netgen LVS, and runs bench iqdiv on its extracted netlist.

![iqdiv layout](doc/iqdiv_layout.png)

The whole loop runs in its two-run form, because the whole transistor deck
costs about 26 CPU seconds a simulated nanosecond (a 20 ns run at
tt_1v20_25c with 3 ps steps, doc/failures/loop-deck-cost.md). The settling
run keeps the pfd, cp, lpf, bias and refbuf as transistors around a behavioural
oscillator and divider chain fitted at the corner from the oscillator with
its real loads. The transistor run is the whole transistor deck, started in
lock with VTUNE, VCP and the C2 node at the fitted lock voltage and a small
phase error, for ten reference cycles. The loop model (model/) is fitted at
each corner from block benches that its bench runs itself, and closes the
loop edge by edge around the calibration logic. It takes the pump as its
measured charge per reference cycle against the edge error, from two runs of
the transistor refbuf, pfd, pump, filter and bias that grow the error from
zero to -300 and to +300 ps, scaled to other codes and control voltages by
the pump's DC currents.

Five planted faults are run by `signoff run`, each a patch applied to a
copy: C2 drawn at a sixth of its area (row peaking, bench model), the drains
of the largest down cascode segment of the pump swapped between VCP and the
dummy (row pump_match_cold, bench pump; 143% at ss_1v14_125c and -40 C in
the clean-clone run of 96e13b8, against at most 1.5), C1's
lower plate drawn on VTUNE in place of ground (row ref_spur, bench spur;
-38.29 dBc at ss_1v14_125c with the first pump, but -50.33 dBc against
-60.61 without it in the clean-clone run of 96e13b8, so it is a listed miss), a
lock detector that forgets a slip at the end of its own window (row
logic_bench),
and a via left out of the layout script under the slave latch's IP input
(LVS of signoff/iqdiv.toml).

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise by source](doc/phase_noise.png)

The [datasheet](doc/datasheet.rst) gives the ports, the register map, the
sequences, the register bus timing and each design choice with its simulated
effect.

## Use

A fresh Debian machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice,
KLayout's Python module, Yosys, OpenROAD and OpenROAD-flow-scripts at
`$FLOW_HOME` is set up by

    apt-get install -y make python3-pip
    make setup

The main job, the whole loop at the typical corner, is

    make loop

and the tests, which draw the layout, run pytest and then `signoff run` whole
on signoff/iqdiv.toml and signoff/topquadclock.toml, are

    make test

The project needs the sign-off command `signoff`, which judges the benches'
figures against the specification's locked limits. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list.

Other targets, each at `CORNER` (default tt_1v20_25c) where it has one:

| Target | What it runs |
|---|---|
| `make layout`, `make layout-plot` | build/layout/iqdiv.gds from layout/iqdiv.py, and doc/iqdiv_layout.png from it |
| `make iqdiv` | bench iqdiv of signoff/iqdiv.toml at the corner's two temperature ends |
| `make iq`, `make iq-low` | bench iq's 30 mismatch samples at the corner, and at the 6.2 GHz bin at typical |
| `make model` | bench model: the loop model fitted at the corner, lock from reset with the logic, bandwidth, peaking and jitter |
| `make model-drift` | bench model with the 200 MHz band also fitted at the other temperature ends, and each bin's bandwidth and peaking after that drift |
| `make osc` | bench osc at the corner's three temperatures |
| `make osc-sweep` | every band at 0.3 and 0.9 V at every corner and temperature, into doc/oscillator_bands.rst |
| `make osc-plot` | doc/tuning_curves.png from `make osc` at typical |
| `make noise-plot` | doc/phase_noise.png |
| `make spur` | bench spur at ss_1v14_125c |
| `make logic` | the logic bench and its reset test |
| `make flow` | the logic through the kit's OpenROAD flow to a routed block, timed at the slow and fast Liberty corners |
| `make crossings` | each block's shortest bench at the four crossings of the corners, outside CI, recorded in doc/crossings.rst |
| `make model-fit` | the parameter sets in tests/cases that the logic bench closes its loop around |
| `make plots` | doc/loop_response.png and, after `make loop`, doc/lock_transient.png |
| `make behavioural`, `make linear` | the loop on behavioural blocks, and the filter's closed-loop spread |
| `make bench DECK=benches/cp_force.sp CORNER=ss_1v14_125c` | one block bench at one corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and pll_core, which joins them with the coil and the estimated wire loads |
| benches/ | block testbenches (plain ngspice decks) and the strobe-path load |
| rtl/ | the calibration logic in SystemVerilog (rtl/README.md has its ports and registers) |
| verif/ | the logic bench (cocotb in Icarus around the loop model) and its reset test |
| flow/ | the logic's ORFS configuration, constraints and timing script, and bench flow |
| crossings/ | the block benches at the corner crossings and their criteria |
| base/ | the shared foundation: the kit header and ngspice runner, the waveform measurements, the whole-loop deck text and the bands each bench starts from |
| model/ | the loop model, its fit from block benches, its noise part, the linear loop and bench model |
| loop/ | bench loop, its figures and their tests, the behavioural loop and the loop plots |
| osc/ | bench osc, the sweep of every band and the tuning-curve plot |
| spur/ | bench spur |
| pump/ | bench pump: the match, pulse and disabled-supply decks, two at a time, and their measurements |
| layout/ | the klayout.db script that draws iqdiv, and its plot |
| iq/ | benches iqdiv and iq and the spacing and duty measurement |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests of the measurements, parameter sets (tests/cases) and planted faults (tests/faults) |
| doc/ | the datasheet, the design review, the corner crossings, the oscillator bands, the pump, and the notes on design failures |
