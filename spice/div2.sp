.subckt div2 CP CN OP ON IBCML VDD VSS

* master latch, tracks while CP is high
xmtail mtail IBCML VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ 0.3 mA tail, 3x the 4u bias diode
xmclk_track mtrack CP mtail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ steers the whole tail with 0.4 V of clock swing
xmclk_hold mhold CN mtail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ matches the track switch
xmin_p MN ON mtrack VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ 6 um, light load on the other latch
xmin_n MP OP mtrack VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ pair of xmin_p
xmlatch_p MN MP mhold VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u  $ 2.3x the input pair for a firm hold
xmlatch_n MP MN mhold VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u  $ pair of xmlatch_p
xrm_p VDD MP VSS rppd w=1u l=5.6u  $ 1.5 kohm sets the free-running rate near 1.8 GHz
xrm_n VDD MN VSS rppd w=1u l=5.6u  $ pair of xrm_p

* slave latch, tracks while CN is high
xstail stail IBCML VSS VSS sg13_lv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ 0.3 mA tail, 3x the 4u bias diode
xsclk_track strack CN stail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ steers the whole tail with 0.4 V of clock swing
xsclk_hold shold CP stail VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ matches the track switch
xsin_p ON MP strack VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ 6 um, light load on the other latch
xsin_n OP MN strack VSS sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ pair of xsin_p
xslatch_p ON OP shold VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u  $ 2.3x the input pair for a firm hold
xslatch_n OP ON shold VSS sg13_lv_nmos w=14u l=0.13u ng=4 ad=2.66p as=3.71p pd=15.52u ps=23.12u  $ pair of xslatch_p
xrs_p VDD OP VSS rppd w=1u l=5.6u  $ 1.5 kohm sets the free-running rate near 1.8 GHz
xrs_n VDD ON VSS rppd w=1u l=5.6u  $ pair of xrs_p

.ends div2
