# Spur fault that only the settling check caught

The first planted spur fault, the up steering switch drawn 320 um wide, moves the lock point to an edge error near 600 ps, and the loop cannot reach it inside the spur bench's window, so the bench stops with no figure and row ref_spur is never compared. Slips that change the static phase offset by more than a few tens of picoseconds behave the same way, because the bench starts near the clean lock point and the slow R2 C2 mode carries the rest past the window. Six slips were run at ss_1v14_125c (schematic) with the bench's oscillator points held at those of the clean run (build/spur/tryN): the up output pass gate of the PFD at l = 1.3 um settled toward a 137 ps offset and did not settle in time, the 32-unit down DAC bit drawn with 16 units did not settle, the down mirror diode at half width (pump current doubled) settled at -45.71 dBc, the same diode at a quarter width did not settle, C1 dropped settled at -41.90 dBc, and C1 with its lower plate on VTUNE settled at -38.39 dBc. The last replaced the wide switch as tests/faults/spur_c1_to_vtune.patch, because C1 across R3 passes the VCP ripple to VTUNE while the offset only moves from -9 to -43 ps. The full bench on a patched copy gave -38.26 dBc at code 54 with the edge error moving 1.37 ps and VTUNE's cycle mean 2.54 mV across the window (build/spur/fault_c1, 3.8 CPU min).
