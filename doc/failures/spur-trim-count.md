# Trim count taken three ways

The benches that apply the logic's trim rule to a simulated oscillator each turned the two forced frequencies into a count of their own. Bench loop and the model's fit took the difference of the two counts to its nearest whole number, while bench spur floored each count first, so the same 60 MHz over the two taps (57.6 counts at 200 MHz) gave N5 - N3 = 58 and ICP 34 in the first two and 57 and ICP 35 in the spur bench at K = 2000. The window length (768 LCLK cycles) was also written into each bench. The count now has one home, verif.measure.count_difference, which reads GAIN_WINDOW from the logic's calibration block and rounds the difference, and all three benches call it. Bench spur at ss_1v14_125c was run again with it.
