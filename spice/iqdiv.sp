.subckt iqdiv TP TN IP IN QP QN CK0_P CK0_N CK90_P CK90_N IBCML IBBUF VDD VSS

* clock bias point
xnbias pbias IBCML VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 50 uA, half the bias diode
xpbias pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ low vsg at 50 uA
xpclk clk_bias pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ copies 50 uA into the replica
xnreplica clk_bias clk_bias VSS VSS sg13_lv_nmos w=0.92u l=0.13u ng=1 ad=0.3128p as=0.3128p pd=2.52u ps=2.52u  $ 0.092 of a clock switch at 54 uA/um, for swing at ss and 125 C

* tank coupling
xcp TP clk_p cap_cmim w=7.3u l=7.3u  $ 80 fF, the tank then sees 25 fF
xcn TN clk_n cap_cmim w=7.3u l=7.3u  $ pair of xcp
xrp clk_bias clk_p VSS rppd w=0.5u l=19u  $ 10 kohm, corner near 150 MHz
xrn clk_bias clk_n VSS rppd w=0.5u l=19u  $ pair of xrp

* The clock switches are the latch tails, mirrored from the replica. A tail
* under them leaves no headroom at 1.14 V for these switch vgs values.

* master latch, I
xmclk_track mtrack clk_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ 0.54 mA at rest from the replica
xmclk_hold mhold clk_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ matches the track switch
xmin_p IN QN mtrack VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ low vov, so the latch still divides at ss and 125 C
xmin_n IP QP mtrack VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ pair of xmin_p
xmlatch_p IP IN mhold VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ regenerates at ss and 125 C
xmlatch_n IN IP mhold VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ pair of xmlatch_p
xrm_p VDD IP VSS rppd w=2u l=3.8u  $ 520 ohm, sets the latch gain
xrm_n VDD IN VSS rppd w=2u l=3.8u  $ pair of xrm_p

* slave latch, Q
xsclk_track strack clk_n VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ 0.54 mA at rest from the replica
xsclk_hold shold clk_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ matches the track switch
xsin_p QN IP strack VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ low vov, so the latch still divides at ss and 125 C
xsin_n QP IN strack VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ pair of xsin_p
xslatch_p QP QN shold VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ regenerates at ss and 125 C
xslatch_n QN QP shold VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ pair of xslatch_p
xrs_p VDD QP VSS rppd w=2u l=3.8u  $ 520 ohm, sets the latch gain
xrs_n VDD QN VSS rppd w=2u l=3.8u  $ pair of xrs_p

* output amplifiers, I and Q
xitail itail IBBUF VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ 0.6 mA, 6x the bias diode
xiamp_p i_amp_n IP itail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ switches 0.6 mA with the divider swing
xiamp_n i_amp_p IN itail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ pair of xiamp_p
xri_p VDD i_amp_p VSS rppd w=1u l=6.8u  $ 1.8 kohm, 0.6 V swing or more at ss and 125 C
xri_n VDD i_amp_n VSS rppd w=1u l=6.8u  $ pair of xri_p
xqtail qtail IBBUF VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ 0.6 mA, 6x the bias diode
xqamp_p q_amp_n QP qtail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ switches 0.6 mA with the divider swing
xqamp_n q_amp_p QN qtail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ pair of xqamp_p
xrq_p VDD q_amp_p VSS rppd w=1u l=6.8u  $ 1.8 kohm, 0.6 V swing or more at ss and 125 C
xrq_n VDD q_amp_n VSS rppd w=1u l=6.8u  $ pair of xrq_p

* CK0_P buffer
xcck0p i_amp_n ck0p_gate cap_cmim w=6.3u l=6.3u  $ 60 fF, about 5x the first gate
xrck0p ck0p_stage1 ck0p_gate VSS rppd w=0.5u l=40u  $ 21 kohm, holds the first input at its trip point
xnck0p_1 ck0p_stage1 ck0p_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 um fingers throughout, so trip points match
xpck0p_1 ck0p_stage1 ck0p_gate VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ 2x nmos for a mid-rail trip
xcck0p_2 ck0p_stage1 ck0p_gate2 cap_cmim w=7.3u l=7.3u  $ 80 fF, about 5x the second gate
xrck0p_2 ck0p_stage2 ck0p_gate2 VSS rppd w=0.5u l=40u  $ 21 kohm, holds the second input at its own trip point
xnck0p_2 ck0p_stage2 ck0p_gate2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ fan-out 2
xpck0p_2 ck0p_stage2 ck0p_gate2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ 2x nmos
xnck0p_3 CK0_P ck0p_stage2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ 30 ps edges into the 55 fF strobe load
xpck0p_3 CK0_P ck0p_stage2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ 2x nmos

* CK0_N buffer
xcck0n i_amp_p ck0n_gate cap_cmim w=6.3u l=6.3u  $ as in the CK0_P buffer
xrck0n ck0n_stage1 ck0n_gate VSS rppd w=0.5u l=40u  $ as in the CK0_P buffer
xnck0n_1 ck0n_stage1 ck0n_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as in the CK0_P buffer
xpck0n_1 ck0n_stage1 ck0n_gate VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as in the CK0_P buffer
xcck0n_2 ck0n_stage1 ck0n_gate2 cap_cmim w=7.3u l=7.3u  $ as in the CK0_P buffer
xrck0n_2 ck0n_stage2 ck0n_gate2 VSS rppd w=0.5u l=40u  $ as in the CK0_P buffer
xnck0n_2 ck0n_stage2 ck0n_gate2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as in the CK0_P buffer
xpck0n_2 ck0n_stage2 ck0n_gate2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ as in the CK0_P buffer
xnck0n_3 CK0_N ck0n_stage2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ as in the CK0_P buffer
xpck0n_3 CK0_N ck0n_stage2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ as in the CK0_P buffer

* CK90_P buffer
xcck90p q_amp_n ck90p_gate cap_cmim w=6.3u l=6.3u  $ as in the CK0_P buffer
xrck90p ck90p_stage1 ck90p_gate VSS rppd w=0.5u l=40u  $ as in the CK0_P buffer
xnck90p_1 ck90p_stage1 ck90p_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as in the CK0_P buffer
xpck90p_1 ck90p_stage1 ck90p_gate VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as in the CK0_P buffer
xcck90p_2 ck90p_stage1 ck90p_gate2 cap_cmim w=7.3u l=7.3u  $ as in the CK0_P buffer
xrck90p_2 ck90p_stage2 ck90p_gate2 VSS rppd w=0.5u l=40u  $ as in the CK0_P buffer
xnck90p_2 ck90p_stage2 ck90p_gate2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as in the CK0_P buffer
xpck90p_2 ck90p_stage2 ck90p_gate2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ as in the CK0_P buffer
xnck90p_3 CK90_P ck90p_stage2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ as in the CK0_P buffer
xpck90p_3 CK90_P ck90p_stage2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ as in the CK0_P buffer

* CK90_N buffer
xcck90n q_amp_p ck90n_gate cap_cmim w=6.3u l=6.3u  $ as in the CK0_P buffer
xrck90n ck90n_stage1 ck90n_gate VSS rppd w=0.5u l=40u  $ as in the CK0_P buffer
xnck90n_1 ck90n_stage1 ck90n_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ as in the CK0_P buffer
xpck90n_1 ck90n_stage1 ck90n_gate VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as in the CK0_P buffer
xcck90n_2 ck90n_stage1 ck90n_gate2 cap_cmim w=7.3u l=7.3u  $ as in the CK0_P buffer
xrck90n_2 ck90n_stage2 ck90n_gate2 VSS rppd w=0.5u l=40u  $ as in the CK0_P buffer
xnck90n_2 ck90n_stage2 ck90n_gate2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ as in the CK0_P buffer
xpck90n_2 ck90n_stage2 ck90n_gate2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ as in the CK0_P buffer
xnck90n_3 CK90_N ck90n_stage2 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ as in the CK0_P buffer
xpck90n_3 CK90_N ck90n_stage2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ as in the CK0_P buffer

.ends iqdiv
