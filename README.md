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

Every figure below is a simulation of the schematic (no layout has been
drawn or extracted yet) at tt_1v20_25c, from the run named beside it.

RESULTS_TABLE

The whole loop runs in its two-run form, because the whole transistor deck
costs DECK_COST CPU seconds a simulated nanosecond at typical (a 20 ns run of
the deck with the pump held off, `python3 -m loop.run_loop --time-ns 20`), so
a settling run of several hundred nanoseconds would take hours. The settling
run keeps the pfd, cp, lpf, bias and refbuf as transistors around a
behavioural oscillator and divider chain whose frequency against VTUNE is
fitted at the corner from the oscillator with its real loads. The transistor
run is the whole transistor deck, started in lock from the fitted lock
voltage, for eleven reference cycles after the pump is released. Rows not met
yet, and every part of the specification not built yet, are listed in
signoff/pending with their reasons.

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
