# iqdiv did not divide with 6 um latch pairs

With the clock switches as tails, the first sizing used 6 um input and latch pairs with 400 ohm loads and 0.25 mA per switch at rest. The divider again stayed at the symmetric point at tt_1v20_25c, with both outputs moving together at the clock rate by about 70 mV. The pairs ran near 67 uA/um at the clock peak with an estimated overdrive of 0.3 V, so gm times R was close to 1 in both track and hold, and a small difference between the outputs did not grow from one clock cycle to the next. Widening the pairs to 12 um and the clock switches to 8 um made the divider start within 1.5 ns at typical. The bench is benches/iqdiv_quadrature.sp.
