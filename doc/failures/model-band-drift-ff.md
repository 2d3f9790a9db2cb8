# Low-bin lock voltage drifting to the flat end at the fast corner

Bench model at ff_1v26_m40c, with the oscillator that landed at 16:44 and the model fitted there from the schematic blocks, had the logic lock the 193.75 MHz bin on band 115 at 0.546 V and -40 C, with a local gain of 128 MHz/V. Carried to 125 C by the fit's drift run (band 84 measured at 125 C at 3/8 and 5/8 of VDD, the same change applied to band 115), the lock voltage falls to 0.401 V, where the local gain is 90 MHz/V, so the loop there has 3.2 MHz of bandwidth and 2.18 dB of peaking, outside both rows. The 200 MHz bin at the same corner stays at 5.6 MHz and 1.53 dB when warmed. With the first-cut oscillator the same case had put the low bin on band 125, which at 125 C no longer reached 6.2 GHz at all. The cause is the shift of the bank with temperature at ff, which takes much of the VTUNE range, together with the lower gain toward the bottom of the range. It is not mended here: the bank and varactor must keep the drift inside the span where the gain holds (the second review case on band drift), or the part must recalibrate when it warms.
