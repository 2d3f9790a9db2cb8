# Settling run's offset set by its time step

The settling run stepped at up to 50 ps, and its settled edge error depended on that step. At tt_1v20_25c (band 42, ICP 32, 800 ns from a 190 ps error, schematic pump with the behavioural oscillator), the mean edge error of the last 20 cycles was -4.33 ps at 50 ps, after a plateau near +7 ps and a drop of about 10 ps between cycles 75 and 100 that the finer runs do not show, against -0.66 ps at 20 ps and -0.63 ps at 10 ps. The net charge of a cycle in lock is the small difference between the up and down currents over the 0.4 ns reset overlap, so an error of 1% in integrating either pulse is worth about 4 ps of phase. The settling run now steps at up to 20 ps. Its tail still moves by about 0.3 ps in 25 ns at 800 ns, which the zero's time constant of 240 ns and the pump's 1 us replica filter leave.
