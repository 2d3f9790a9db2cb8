# Bias amplifier tail too strong

The first version of the amplifier that holds VR at the diode's VBE had its tail device drawn as two copies of xmn1, so it drew about 70 uA instead of 10 uA. The 2u/1u load devices could not carry that current, so the input pair and the loads sat in triode with OA at 0.22 V and the amplifier had no gain. VR stayed near 1.12 V instead of 0.72 V, and the VBE/R share of IBVCO ran far too high (390 uA read at typical, 25 C, 1.2 V). The tail was redrawn at half the width of xmn1 for 10 uA, with the loads at the same current density as xmpr to avoid a systematic offset. benches/bias_dc.sp shows the error as the IBVCO column.
