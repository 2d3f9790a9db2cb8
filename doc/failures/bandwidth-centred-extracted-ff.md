# Trimmed bandwidth at ff with the extracted divider

K was first chosen from bench model run outside signoff (schematic blocks and the iqdiv schematic, make model-drift at 9a5a15c), where K = 2640 gave 6.99 to 8.65 MHz over the three corners and both bins. Under signoff, with the extracted iqdiv loading the tank, the clean-clone run of e0e4e2e gave 8.848 MHz at ff_1v26_m40c and 200 MHz (row bandwidth_centred, at most 8.8) and 8.682 MHz at 193.75 MHz, against 8.647 and 8.091 MHz outside signoff, while ss_1v14_125c at 193.75 MHz stayed the lowest at 6.992 MHz. The trim constants that would give 7.8 MHz spread from 2273 to 3060 over the six cases, so one K holds the six bandwidths inside 6.8 to 8.8 MHz with about 1% to spare at each end. K is now 2590, the middle of the range that fits both ends.
