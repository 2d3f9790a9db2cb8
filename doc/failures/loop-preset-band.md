# Loop preset band out of reach

The first whole-loop run started from band 64, taken as the middle of the bank. The oscillator fit at the start of bench loop, with the oscillator loaded by iqdiv, both div2 and the strobe-path loads, read 6.264, 6.301 and 6.328 GHz at VTUNE 0.45, 0.6 and 0.75 V, so 6.4 GHz lay outside 0.3 to 0.9 V and the run stopped with that message. The cause was a preset chosen before the oscillator bench existed. The preset was then moved to band 49, and it is now taken from a survey of bands with the same fit (band 42 at tt_1v20_25c with the redesigned oscillator, 6.4 GHz at 0.6112 V), as base/presets.py records. The fit runs at every start of bench loop, so a preset that drifts out of reach stops the run rather than giving a figure.
