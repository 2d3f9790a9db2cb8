# iqdiv phase error from an unequal master load

The master latch load xrm_n was drawn 2% longer than xrm_p so that a noiseless transient would leave the balanced operating point without help. The unequal load moved the I output's common mode and swing (0.436 V against -0.420 V differential peak at tt_1v20_25c) and put CK90_N 269.72 degrees after CK0_P instead of 270, with 269.74 at ss_1v14_125c and 269.81 at ff_1v26_m40c (benches/iqdiv_quadrature.sp with benches/iqdiv_measure.py, schematic). A built-in offset of this kind is a systematic quadrature error in the product, not a start-up aid. Both loads are now 3.8 um, and every deck that holds the divider starts its latches from .ic lines on IP, IN, QP and QN. The same bench now gives CK90_N at 269.99, 270.02 and 270.02 degrees, the I/Q spacing at 89.99, 89.98 and 90.00 degrees, and equal I and Q swings at the three corners.
