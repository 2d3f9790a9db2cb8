# topquadclock

topquadclock is a 6.4 GHz integer-N charge-pump PLL on IHP SG13G2. It gives
0 and 90 degree 3.2 GHz CMOS clocks to the DQ and DQS strobe path of a
6.4 Gb/s DRAM PHY. An npn13G2 LC oscillator with a 7-bit capacitor bank runs
at twice the output, and a CML divide-by-2 makes the quadrature pair. The
ratio is fixed at 32, so a 200 MHz reference gives 6.4 GHz and a 193.75 MHz
reference gives 6.2 GHz. The loop bandwidth is about 8 MHz, from a 1.2 V
supply (plus or minus 5%) over -40 to 125 C.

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
```

## Results

Every figure below is a simulation at tt_1v20_25c, from the run named beside
it, and the last column says whether it comes from the schematic or a model.
No layout has been drawn or extracted yet.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| edge error deviation, last 20 cycles (loop.phase_error_ps) | 0.40 ps | at most 10 ps | bench loop, settling run (190 ps start, 800 ns) | schematic pfd, cp, lpf, bias, refbuf; behavioural oscillator and dividers |
| static offset (loop.offset_ps) | 12.2 ps | at most 25 ps | bench loop, settling run | as above |
| oscillator to reference ratio (loop.ratio) | 31.998 | 31.99 to 32.01 | bench loop, transistor run (last 10 of 16 cycles) | schematic, whole deck |
| correction sign (loop.correction_sign) | 1 | 1 | bench loop, transistor run | schematic, whole deck |
| power in lock with the strobe-path load (loop.power_mw) | 12.99 mW | at most 30 mW (stretch 18 mW) | bench loop, transistor run | schematic, whole deck |
| whole transistor deck cost | 26.1 CPU s a simulated ns | | `python3 -m loop.run_loop --time-ns 20` | schematic |
| oscillator range, all bands, VTUNE 0.3 to 0.9 V | 5.842 to 6.816 GHz | covers 6.15 to 6.45 GHz | benches/vco_sweep.py | schematic, oscillator with 40 fF a side of divider load |
| oscillator gain at band 49, by segment from 0.3 to 0.9 V (6.4 GHz at 0.6077 V) | 109, 251, 180, 65 MHz/V | 150 to 250 MHz/V at mid-rail | bench loop, oscillator fit | schematic, oscillator with its real loads |
| I/Q spacing, no mismatch | 89.98 degrees (89.88 to 90.06 over cycles) | 88.5 to 91.5 degrees, extracted, 30 samples | benches/iqdiv_quadrature.sp | schematic |
| duty of the four CMOS outputs, no mismatch | 50.35 to 50.38% | 48 to 52% | benches/iqdiv_quadrature.sp | schematic |
| PFD reset overlap | 417 ps | | benches/pfd_timing.sp | schematic |
| pump up to down match, code 39 at 0.6 V | 0.12% | | benches/cp_current.sp | schematic |
| VTUNE held while forced, pump toggling | within 0.07 mV | within 5 mV | benches/cp_force.sp | schematic |
| closed-loop bandwidth and peaking over RC x0.80 to x1.24, trim +/-15%, 0.5 ns delay | 7.2 to 10.0 MHz, at most 1.24 dB | 6 to 10 MHz, at most 2 dB | `make linear` | linear model at 390 uA and 200 MHz/V |

The whole loop runs in its two-run form, because the whole transistor deck
costs 26.1 CPU seconds a simulated nanosecond at typical (a 20 ns run of
the deck with the pump held off, `python3 -m loop.run_loop --time-ns 20`), so
a settling run of several hundred nanoseconds would take hours. The settling
run keeps the pfd, cp, lpf, bias and refbuf as transistors around a
behavioural oscillator and divider chain whose frequency against VTUNE is
fitted at the corner from the oscillator with its real loads. The transistor
run is the whole transistor deck, started in lock with a 20 ps phase error,
for sixteen reference cycles after FRC is released. Rows not met
yet, and every part of the specification not built yet, are listed in
signoff/pending with their reasons.

![lock transient](doc/lock_transient.png)

## Use

A fresh Debian machine with the IHP SG13G2 kit under `$PDK_ROOT` is set up by

    apt-get install -y make python3-pip
    make setup

The main job, the whole loop at the typical corner, is

    make loop

and the tests, which run pytest and then `signoff run signoff/topquadclock.toml`
whole, are

    make test

The project needs the sign-off command `signoff`, which judges the benches'
figures against the specification's locked limits. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
is on the pending list.

Other targets: `make behavioural` (the loop on behavioural blocks around the
kit filter), `make linear` (the filter's closed-loop bandwidth and peaking over
its spreads), and `make bench DECK=benches/cp_force.sp CORNER=tt_1v20_25c`
for one block bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and pll_core, which joins them with the coil and the estimated wire loads |
| benches/ | block testbenches (plain ngspice decks) and the strobe-path load |
| loop/ | the whole-loop decks, their measurements, the linear loop and the bench runner |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | pytest tests of the measurements |
| doc/ | the design review and the notes on design failures |
