# iqdiv did not divide at the slow hot corner

The divider with 12 um pairs, 8 um clock switches and 400 ohm loads met its figures at tt_1v20_25c and ff_1v26_m40c but did not divide at ss_1v14_125c. There the differential output stayed below 40 mV and the CMOS buffers ran at their own rate of about 1 GHz, which points to a latch gain with little margin at typical that falls further with the lower mobility at 125 C. The pairs were widened to 16 um, the clock switches to 10 um at the same replica density (0.42 mA each at rest) and the loads raised to 520 ohm. The divider now starts within 0.6 ns at ss_1v14_125c with about 0.33 V of differential swing, and a short deck of the divider and its output amplifiers alone still divides there from a 0.15 V tank source. The bench is `python3 -m base.bench benches/iqdiv_quadrature.sp --corner ss_1v14_125c`.
