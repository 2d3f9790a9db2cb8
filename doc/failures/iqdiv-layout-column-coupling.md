# CK90_N early from unequal buffer columns

Bench iqdiv (`signoff sim signoff/iqdiv.toml iqdiv`, extracted layout of the 6187 um2 floorplan) gave a worst spacing of 91.53/91.18 degrees at tt_1v20_25c (-40/125 C), 88.08/88.44 at ss_1v14_125c and 91.28/90.98 at ff_1v26_m40c, outside 88.5 to 91.5 at three points. At tt and -40 C the spacings from CK0_P round to CK90_N and back were 89.88, 89.41, 89.18 and 91.53 degrees, so both N outputs ran early and CK90_N most. The four buffer columns stand in a row with 2.8 um between them, and only the two inner ones (CK0_N and CK90_N) have a neighbour on their gate-line side. Their gate lines coupled 0.25 fF to each other, their first stages 0.21 fF and the coupling capacitor plates on their inputs 0.13 fF, and each inner gate node had 2.10 fF to ground against 2.65 fF in the outer columns (5.78 against 6.03 fF in all), while the device areas and perimeters of the four chains were equal. A grounded wall of Metal3, Metal4, Metal5 and TopMetal1, tied to the VSS rail, now stands halfway between the columns and the same distance outside the outer two. Every gate, second gate, stage and output node of the four chains now agrees within 0.02 fF, the coupling between chains is below 0.03 fF, and the same bench gives 90.42/89.77 degrees at tt, 90.25/90.08 at ss and 90.39/89.81 at ff with the area unchanged.
