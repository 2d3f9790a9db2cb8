# Quadratic oscillator fit folding over

The first behavioural oscillator of the settling run used a quadratic through the fitted points at 0.45, 0.6 and 0.75 V (216 MHz/V and -480 MHz/V2 at band 49). Extrapolated, its gain turned negative above about 0.82 V, so a large VTUNE swing met a region that the real oscillator does not have. The fit now requires the frequency to rise at every step and joins its points piecewise linearly, with linear extension past both ends. The settling run's oscillation seen at the same time had a second cause in the pump (see the pump's pulsed-charge note).
