# Oscillator fit read high without the loop filter

The oscillator fit of bench loop drove VTUNE from an ideal source through 5 kohm alone. In the loop, VTUNE carries about 52 mV peak to peak at twice the oscillator frequency, coupled in through the varactor and shaped by C3, R3 and C1, and the varactor's mean capacitance depends on that ripple. With the first-cut oscillator at band 49, 0.6 V and 3 ps steps (tt_1v20_25c, schematic), the old fit read 6.3986 GHz over its 5 to 8 ns window, while the same oscillator fed through the loop filter read 6.3962 GHz at 0.6003 V, and the whole transistor deck held at about 0.603 V by FRC agreed with the filter-fed fit within 0.1 MHz. The 2.4 MHz error put the fitted lock voltage about 11 mV low, which a transistor run started at that voltage would have spent its first cycles pulling in. The fit now feeds VTUNE through the loop filter from a source behind 1 kohm, takes the mean VTUNE over whole oscillator cycles of its window as the point's voltage, and runs at 3VDD/8, VDD/2 and 5VDD/8, the points of the logic's gain measurement.
