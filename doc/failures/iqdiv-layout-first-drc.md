# First iqdiv layout failed DRC

The first GDS matched the schematic but failed five rules of the kit's KLayout deck in `signoff run signoff/iqdiv.toml --only drc,lvs,pex`. The Metal1 strip over a single gate contact was 0.30 by 0.26 um, under the 0.09 um2 of M1.d. A Metal2 line ended at the centre of its Via1 (M2.c1). The 6 by 4 via arrays under the supply straps broke V2.b1, V3.b1 and V4.b1, which ask for a wider pitch in arrays of more than three rows and columns. A TopMetal1 strip joined a capacitor plate with 1.12 um standing out beside the plate, under the 1.64 um of TM1.a. The contact strips are now 0.36 um long, the line runs past its via, the arrays have at most three rows, and the strip lies within the width of the plate, and the deck reports no violation.
