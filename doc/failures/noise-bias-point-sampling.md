# Bias points that missed the pair's switching

With the bias points at 16 equal phases, the oscillator's white noise came to 762 (rad/s)^2/Hz, and with every second point of the same set to 1025 (tt_1v20_25c, band 49 of the first oscillator, .noise with the tank held). The pair's shot noise peaks within about 0.3 rad of each zero crossing, where both transistors conduct and the sensitivity is also largest, so the two points at the crossings carried 3200 each against 60 to 900 at the others, and the mean depended on how many points fell there. The points are now spaced by phase = theta - 0.7 sin(2 theta) / 2 over equal steps of theta, denser near the crossings, and weighted by that mapping's slope. Sixteen such points give 742 and twelve give 756, against 743 from 32 equal phases, and twelve are used.
