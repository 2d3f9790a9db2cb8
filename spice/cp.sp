.subckt cp UP UPB DN DNB VCP ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 FRC FSEL1 FSEL0 EN IBCP VDD VSS
* enable and park
xinven enb EN VDD VSS sg13g2_inv_1
xinvfrc frcb FRC VDD VSS sg13g2_inv_1
xnandpark park frcb EN VDD VSS sg13g2_nand2_1
xinvpark run park VDD VSS sg13g2_inv_1

* steering gates
* each pair's gates come from a cross-coupled latch through equal inverters. Both switches of a pair
* are then on together for about 60 ps at every edge, and the current changes sides at the mean of the
* two gate edges, whatever threshold the switch has at that vcp. Every input pin carries 6 um of gate,
* so UP, UPB, DN and DNB leave the pfd alike.
xmupsetp1 upsetb UP VDD VDD sg13_lv_pmos w=3.15u l=0.13u ng=1 as=1.071p ad=1.071p ps=6.98u pd=6.98u  $ pads UP to 6 um of gate
xmupsetp2 upsetb run VDD VDD sg13_lv_pmos w=3.15u l=0.13u ng=1 as=1.071p ad=1.071p ps=6.98u pd=6.98u  $ pads UP to 6 um of gate
xmupsetn1 upsetstack run VSS VSS sg13_lv_nmos w=2.85u l=0.13u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u  $ sets the up turn-on against the down pair
xmupsetn2 upsetb UP upsetstack VSS sg13_lv_nmos w=2.85u l=0.13u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u  $ sets the up turn-on against the down pair
xmupresetn1 upresetb UPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets the up turn-off against the down pair
xmupresetn2 upresetb park VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets the up turn-off against the down pair
xmupresetp1 upresetstack park VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pads UPB to 6 um of gate
xmupresetp2 upresetb UPB upresetstack VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pads UPB to 6 um of gate
xmdnsetn1 dnset DNB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ pads DNB to 6 um of gate
xmdnsetn2 dnset park VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ pads DNB to 6 um of gate
xmdnsetp1 dnsetstack park VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ sets the down turn-on
xmdnsetp2 dnset DNB dnsetstack VDD sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ sets the down turn-on
xmdnresetp1 dnreset DN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ sets the down turn-off
xmdnresetp2 dnreset run VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ sets the down turn-off
xmdnresetn1 dnresetstack run VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ pads DN to 6 um of gate
xmdnresetn2 dnreset DN dnresetstack VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ pads DN to 6 um of gate

* up latch, cross-coupled nand
xmuplatchonp1 uplatchon upsetb VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ drives the 24 um driver input
xmuplatchonp2 uplatchon uplatchoff VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ drives the 24 um driver input
xmuplatchonn1 uplatchonstack upsetb VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ series pair sets the 60 ps overlap
xmuplatchonn2 uplatchon uplatchoff uplatchonstack VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ series pair sets the 60 ps overlap
xmuplatchoffp1 uplatchoff upresetb VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ drives the 24 um driver input
xmuplatchoffp2 uplatchoff uplatchon VDD VDD sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ drives the 24 um driver input
xmuplatchoffn1 uplatchoffstack upresetb VSS VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ series pair sets the 60 ps overlap
xmuplatchoffn2 uplatchoff uplatchon uplatchoffstack VSS sg13_lv_nmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ series pair sets the 60 ps overlap

* down latch, cross-coupled nor
xmdnlatchonn1 dnlatchon dnset VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ drives the 10.5 um driver input
xmdnlatchonn2 dnlatchon dnlatchoff VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ drives the 10.5 um driver input
xmdnlatchonp1 dnlatchonstack dnset VDD VDD sg13_lv_pmos w=13.5u l=0.13u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u  $ series pair sets the 60 ps overlap
xmdnlatchonp2 dnlatchon dnlatchoff dnlatchonstack VDD sg13_lv_pmos w=13.5u l=0.13u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u  $ series pair sets the 60 ps overlap
xmdnlatchoffn1 dnlatchoff dnreset VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ drives the 10.5 um driver input
xmdnlatchoffn2 dnlatchoff dnlatchon VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ drives the 10.5 um driver input
xmdnlatchoffp1 dnlatchoffstack dnreset VDD VDD sg13_lv_pmos w=13.5u l=0.13u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u  $ series pair sets the 60 ps overlap
xmdnlatchoffp2 dnlatchoff dnlatchon dnlatchoffstack VDD sg13_lv_pmos w=13.5u l=0.13u ng=1 as=4.59p ad=4.59p ps=27.68u pd=27.68u  $ series pair sets the 60 ps overlap

* switch gate drivers
xmdrvuponn gupon uplatchon VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ about 40 ps edges on the 32 um switch
xmdrvuponp gupon uplatchon VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ about 40 ps edges on the 32 um switch
xmdrvupoffn gupoff uplatchoff VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ about 40 ps edges on the 32 um switch
xmdrvupoffp gupoff uplatchoff VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ about 40 ps edges on the 32 um switch
xmdrvdnonn gdnon dnlatchon VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ about 40 ps edges on the 13 um switch
xmdrvdnonp gdnon dnlatchon VDD VDD sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ about 40 ps edges on the 13 um switch
xmdrvdnoffn gdnoff dnlatchoff VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ about 40 ps edges on the 13 um switch
xmdrvdnoffp gdnoff dnlatchoff VDD VDD sg13_lv_pmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u  $ about 40 ps edges on the 13 um switch

* local bias
xmbpass nbias EN IBCP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate-only load, no drop
xmbclamp nbias enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds the local bias off
xmpbref pbias nbias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA from the 20 uA ibcp mirror
xmpbdiode pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pmos tail reference at 10 uA
xmpboff pbias EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds the pmos tails off

* ratio ladder, off while disabled
xmladderhead laddertop enb VDD VDD sg13_lv_pmos w=96u l=0.13u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u  $ under 1 mV at 40 uA, so tap1 moves by under 0.1%
xrladder7 laddertop tap7 VSS rppd w=1u l=14.5u  $ 3.75 kohm unit, 40 uA through 30 kohm
xrladder6 tap7 tap6 VSS rppd w=1u l=14.5u  $ equal units keep the taps exact
xrladder5 tap6 tap5 VSS rppd w=1u l=14.5u  $ equal units keep the taps exact
xrladder4 tap5 tap4 VSS rppd w=1u l=14.5u  $ equal units keep the taps exact
xrladder3 tap4 tap3 VSS rppd w=1u l=14.5u  $ equal units keep the taps exact
xrladder2 tap3 tap2 VSS rppd w=1u l=14.5u  $ equal units keep the taps exact
xrladder1 tap2 tap1 VSS rppd w=1u l=14.5u  $ equal units keep the taps exact
xrladder0 tap1 VSS VSS rppd w=1u l=14.5u  $ equal units keep the taps exact

* reference, vdd/8 over two ladder units
xmatail atail pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA tail
xmainp adiode xref atail atail sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pair at 5 uA, input near vss
xmainm agate tap1 atail atail sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pair at 5 uA, input near vss
xmaloadp adiode adiode VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load, long for gain
xmaloadm agate adiode VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load, long for gain
xmref refdrain agate VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ puts agate near the load diode voltage
xmrefsw xref enb refdrain VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ inside the loop, its drop does not count
xrref0 xref xrefmid VSS rppd w=1u l=14.5u  $ same unit as the ladder for the ratio
xrref1 xrefmid VSS VSS rppd w=1u l=14.5u  $ same unit as the ladder for the ratio
xmrefcopy copydrain agate VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ copy of the 20 uA reference
xmcopysw vbn enb copydrain VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same drop as the reference switch
xmvbn vbn vbn VSS VSS sg13_lv_nmos w=18.2u l=2u ng=2 as=6.188p ad=3.458p ps=37.56u pd=18.86u  $ 20 uA sets a down unit of 8.8 uA; a larger unit costs the match at code 63 and 0.9 V
xmvbnoff vbn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds the down sources off

* replica branch
xmrepup repup vbp VDD VDD sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  $ two up units
xmrepupsw repupsw VSS repup VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ bit switch density
xmrepupst repupcas VSS repupsw VDD sg13_lv_pmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u  $ the main steering drop at code 48, mid-way up the trimmed codes
xmrepdnst repdncas VDD repdnsw VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ the main steering drop at code 48
xmrepdnsw repdnsw VDD repdn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bit switch density
xmrepdn repdn vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ two down units
xmrepupcas rep vcasp repupcas VDD sg13_lv_pmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u  $ two units of the output cascode
xmrepdncas rep vcasn repdncas VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ two units of the output cascode

* replica amplifier, output vbp
* pump pulses swing vcp by hundreds of mV through the zero resistor, and a replica loop near the pll's
* bandwidth modulates the up current and sustains a slow oscillation of the pll, so the amplifier sees vcp
* through a 1 us low pass and follows only the settled control voltage
xrvcpslow VCP vcpslow VSS rppd w=0.5u l=480u  $ about 250 kohm, gate load only
xcvcpslow vcpslow VSS cap_cmim w=51.6u l=51.6u  $ 4 pf, 1 us with the resistor, far below the 8 mhz loop
* two complementary halves with mirrors of their own each carry an offset, and the output moves as the
* weight shifts from one half to the other across the range, so both amplifiers below fold both pairs
* into one cascoded mirror, which holds the offset within about 1 mV from 0.3 to 0.9 V at 1.14 V
xmrntail rntail nbias VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ 2 uA, low gm for the miller split
xmrnp rfoldp rep rntail VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ narrow and long, so its drain stays clear of its source up to 0.9 V at ff, 1.14 V and 125 C
xmrnm rfoldm vcpslow rntail VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ narrow and long, so its drain stays clear of its source up to 0.9 V at ff, 1.14 V and 125 C
xmrptail rptail pbias VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 2 uA, low gm for the miller split
xmrpp rlowp rep rptail rptail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA a side, long for offset
xmrpm rlowm vcpslow rptail rptail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1 uA a side, long for offset
xmrtopp rfoldp pbias VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 2 uA, twice the nmos pair's share
xmrtopm rfoldm pbias VDD VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 2 uA, twice the nmos pair's share
xmrfoldp rmirror pcascode rfoldp VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ dummy amplifier density, shares its bias
xmrfoldm vbp pcascode rfoldm VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ dummy amplifier density, shares its bias
xmrmirp rlowp rmirror VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ dummy amplifier density
xmrmirm rlowm rmirror VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ dummy amplifier density
xmrcasp rmirror ncascode rlowp VSS sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ dummy amplifier density, shares its bias
xmrcasm vbp ncascode rlowm VSS sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ dummy amplifier density, shares its bias
xmvbpoff vbp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds the up sources off, vbp floats when disabled
xrrzero vbp rzero VSS rppd w=0.5u l=38.5u  $ 20 kohm, zero near the replica node's pole
xccomp rzero rep cap_cmim w=25.8u l=25.8u  $ 1 pf miller, splits vbp and the replica node

* dummy buffer
* the off-side steering devices load the dummy with the dac's output conductance, so a common-source
* stage follows the folded stage and the folded stage carries the loop gain
xmdntail dntail nbias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA, carries the loop above mid-rail
xmdnp dfoldp VCP dntail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 uA a side, small gate on VCP, whose load the pulses charge
xmdnm dfoldm dummy dntail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the VCP side
xmdptail dptail pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA, carries the loop below mid-rail
xmdpp dlowp VCP dptail dptail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 uA a side, small gate on VCP; behind the cascodes its offset moves no current
xmdpm dlowm dummy dptail dptail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the VCP side
xmdtopp dfoldp pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA, twice the nmos pair's share
xmdtopm dfoldm pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA, twice the nmos pair's share
xmdfoldp dout pcascode dfoldp VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 to 10 uA, low drop into the mirror
xmdfoldm dmirror pcascode dfoldm VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 to 10 uA, low drop into the mirror
xmdmirp dlowp dmirror VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ narrow, so dmirror clears the cascode at 5 uA and 125 C
xmdmirm dlowm dmirror VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ narrow, so dmirror clears the cascode at 5 uA and 125 C
xmdcasp dout ncascode dlowp VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ wide for a low drop, long for output resistance
xmdcasm dmirror ncascode dlowm VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ wide for a low drop, long for output resistance
xmdout dummy dout VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gm for the output pole, gate near dmirror
xmdload dummy pbias VDD VDD sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 40 uA, sources the pump's up and down mismatch
xrdzero dout dzero VSS rppd w=0.5u l=57.7u  $ 30 kohm, zero below the output pole
xcdcomp dzero dummy cap_cmim w=23.1u l=23.1u  $ 0.8 pf miller, 60 degrees or more from 0.3 to 0.9 V
xcdummy dummy VSS cap_cmim w=73u l=73u  $ 8 pf holds the dummy while one current is steered in alone

* cascode bias
xmpcascode pcascode pcascode VDD VDD sg13_lv_pmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak diode, fold sources about 0.3 V below vdd
xmpcassink pcascode nbias VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2.5 uA
xmncascode ncascode ncascode VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak diode, mirror drains near 0.24 V
xmncassource ncascode pbias VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2.5 uA

* current dac
xinvicp5 icpb5 ICP5 VDD VSS sg13g2_inv_1
xinvicp4 icpb4 ICP4 VDD VSS sg13g2_inv_1
xinvicp3 icpb3 ICP3 VDD VSS sg13g2_inv_1
xinvicp2 icpb2 ICP2 VDD VSS sg13g2_inv_1
xinvicp1 icpb1 ICP1 VDD VSS sg13g2_inv_1
xinvicp0 icpb0 ICP0 VDD VSS sg13g2_inv_1
xmup5 upsrc5 vbp VDD VDD sg13_lv_pmos w=384u l=1u ng=32 as=76.56p ad=72.96p ps=420.8u pd=396.2u  $ 32 up units of 10 uA, l 1u for output resistance
xmupsw5 upnode icpb5 upsrc5 VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u  $ small drop at full bit current
xmdnsw5 dnnode ICP5 dnsrc5 VSS sg13_lv_nmos w=16u l=0.13u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u  $ small drop at full bit current
xmdn5 dnsrc5 vbn VSS VSS sg13_lv_nmos w=256u l=2u ng=32 as=51.04p ad=48.64p ps=284.8u pd=268.2u  $ 32 down units of 10 uA, l 2u against drain-induced drift
xmup4 upsrc4 vbp VDD VDD sg13_lv_pmos w=192u l=1u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u  $ 16 up units of 10 uA, l 1u for output resistance
xmupsw4 upnode icpb4 upsrc4 VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ small drop at full bit current
xmdnsw4 dnnode ICP4 dnsrc4 VSS sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u  $ small drop at full bit current
xmdn4 dnsrc4 vbn VSS VSS sg13_lv_nmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u  $ 16 down units of 10 uA, l 2u against drain-induced drift
xmup3 upsrc3 vbp VDD VDD sg13_lv_pmos w=96u l=1u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u  $ 8 up units of 10 uA, l 1u for output resistance
xmupsw3 upnode icpb3 upsrc3 VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ small drop at full bit current
xmdnsw3 dnnode ICP3 dnsrc3 VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ small drop at full bit current
xmdn3 dnsrc3 vbn VSS VSS sg13_lv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ 8 down units of 10 uA, l 2u against drain-induced drift
xmup2 upsrc2 vbp VDD VDD sg13_lv_pmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u  $ 4 up units of 10 uA, l 1u for output resistance
xmupsw2 upnode icpb2 upsrc2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ small drop at full bit current
xmdnsw2 dnnode ICP2 dnsrc2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ small drop at full bit current
xmdn2 dnsrc2 vbn VSS VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ 4 down units of 10 uA, l 2u against drain-induced drift
xmup1 upsrc1 vbp VDD VDD sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  $ 2 up units of 10 uA, l 1u for output resistance
xmupsw1 upnode icpb1 upsrc1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small drop at full bit current
xmdnsw1 dnnode ICP1 dnsrc1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small drop at full bit current
xmdn1 dnsrc1 vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ 2 down units of 10 uA, l 2u against drain-induced drift
xmup0 upsrc0 vbp VDD VDD sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ 1 up units of 10 uA, l 1u for output resistance
xmupsw0 upnode icpb0 upsrc0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small drop at full bit current
xmdnsw0 dnnode ICP0 dnsrc0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small drop at full bit current
xmdn0 dnsrc0 vbn VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 1 down units of 10 uA, l 2u against drain-induced drift

* steering
* each side of both pairs drives VCP or the dummy through a cascode of its own. A pulse steps VCP by
* Icp/C1, and a pair whose common node followed it in triode handed that node's charge, the dac's
* drains included, to the dummy when it switched back. The cascodes are split like the dac and only
* the set bits' segments conduct, so their drop, and with it the dac's headroom, does not change
* with the code and the replica matches at every code
xmupon upcasin gupon upnode VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ about 50 mV at 490 uA
xmupoff updumin gupoff upnode VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ matches the output side
xmdnon dncasin gdnon dnnode VSS sg13_lv_nmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u  $ width trims the net charge of an overlap pulse
xmdnoff dndumin gdnoff dnnode VSS sg13_lv_nmos w=13u l=0.13u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u  $ matches the output side
xmupcas5 VCP gcasp5 upcasin VDD sg13_lv_pmos w=20.48u l=0.13u ng=8 as=4.659p ad=3.891p ps=29.24u pd=23.52u  $ 32 up units, 0.64 um a unit keeps every code at one density
xmupcasdum5 dummy gcasp5 updumin VDD sg13_lv_pmos w=20.48u l=0.13u ng=8 as=4.659p ad=3.891p ps=29.24u pd=23.52u  $ matches the output side
xmdncas5 VCP gcasn5 dncasin VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ 32 down units, 0.5 um a unit
xmdncasdum5 dummy gcasn5 dndumin VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ matches the output side
xmupcas4 VCP gcasp4 upcasin VDD sg13_lv_pmos w=10.24u l=0.13u ng=4 as=2.714p ad=1.946p ps=17.48u pd=11.76u  $ 16 up units, 0.64 um a unit keeps every code at one density
xmupcasdum4 dummy gcasp4 updumin VDD sg13_lv_pmos w=10.24u l=0.13u ng=4 as=2.714p ad=1.946p ps=17.48u pd=11.76u  $ matches the output side
xmdncas4 VCP gcasn4 dncasin VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ 16 down units, 0.5 um a unit
xmdncasdum4 dummy gcasn4 dndumin VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ matches the output side
xmupcas3 VCP gcasp3 upcasin VDD sg13_lv_pmos w=5.12u l=0.13u ng=2 as=1.741p ad=0.9728p ps=11.6u pd=5.88u  $ 8 up units, 0.64 um a unit keeps every code at one density
xmupcasdum3 dummy gcasp3 updumin VDD sg13_lv_pmos w=5.12u l=0.13u ng=2 as=1.741p ad=0.9728p ps=11.6u pd=5.88u  $ matches the output side
xmdncas3 VCP gcasn3 dncasin VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 8 down units, 0.5 um a unit
xmdncasdum3 dummy gcasn3 dndumin VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ matches the output side
xmupcas2 VCP gcasp2 upcasin VDD sg13_lv_pmos w=2.56u l=0.13u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u  $ 4 up units, 0.64 um a unit keeps every code at one density
xmupcasdum2 dummy gcasp2 updumin VDD sg13_lv_pmos w=2.56u l=0.13u ng=1 as=0.8704p ad=0.8704p ps=5.8u pd=5.8u  $ matches the output side
xmdncas2 VCP gcasn2 dncasin VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4 down units, 0.5 um a unit
xmdncasdum2 dummy gcasn2 dndumin VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches the output side
xmupcas1 VCP gcasp1 upcasin VDD sg13_lv_pmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u  $ 2 up units, 0.64 um a unit keeps every code at one density
xmupcasdum1 dummy gcasp1 updumin VDD sg13_lv_pmos w=1.28u l=0.13u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u  $ matches the output side
xmdncas1 VCP gcasn1 dncasin VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2 down units, 0.5 um a unit
xmdncasdum1 dummy gcasn1 dndumin VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches the output side
xmupcas0 VCP gcasp0 upcasin VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  $ 1 up units, 0.64 um a unit keeps every code at one density
xmupcasdum0 dummy gcasp0 updumin VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  $ matches the output side
xmdncas0 VCP gcasn0 dncasin VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1 down units, 0.5 um a unit
xmdncasdum0 dummy gcasn0 dndumin VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matches the output side

* cascode segment gates, at the bias while their bit is set and off otherwise
xmgcaspon5 gcasp5 ICP5 vcasp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 0.5 kohm to the decoupled bias
xmgcaspoff5 gcasp5 ICP5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcasnon5 gcasn5 icpb5 vcasn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 0.5 kohm to the decoupled bias
xmgcasnoff5 gcasn5 icpb5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcaspon4 gcasp4 ICP4 vcasp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 0.5 kohm to the decoupled bias
xmgcaspoff4 gcasp4 ICP4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcasnon4 gcasn4 icpb4 vcasn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 0.5 kohm to the decoupled bias
xmgcasnoff4 gcasn4 icpb4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcaspon3 gcasp3 ICP3 vcasp VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 0.5 kohm to the decoupled bias
xmgcaspoff3 gcasp3 ICP3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcasnon3 gcasn3 icpb3 vcasn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ about 0.5 kohm to the decoupled bias
xmgcasnoff3 gcasn3 icpb3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcaspon2 gcasp2 ICP2 vcasp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small segment, small gate
xmgcaspoff2 gcasp2 ICP2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcasnon2 gcasn2 icpb2 vcasn VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small segment, small gate
xmgcasnoff2 gcasn2 icpb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcaspon1 gcasp1 ICP1 vcasp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small segment, small gate
xmgcaspoff1 gcasp1 ICP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcasnon1 gcasn1 icpb1 vcasn VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small segment, small gate
xmgcasnoff1 gcasn1 icpb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcaspon0 gcasp0 ICP0 vcasp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small segment, small gate
xmgcaspoff0 gcasp0 ICP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off
xmgcasnon0 gcasn0 icpb0 vcasn VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small segment, small gate
xmgcasnoff0 gcasn0 icpb0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ holds an unused segment off

* output cascode bias
* a diode at the cascodes' current density under a 0.3 V drop sets each cascode's source, so the
* dac keeps its headroom at every code and the cascode its own down to VCP 0.45 V
xmcaspsink vcasp nbias VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA
xrcaspdrop VDD caspfoot VSS rppd w=0.5u l=58u  $ 30 kohm, 0.3 V for the up dac and its switches
xmcaspdiode vcasp vcasp caspfoot VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  $ one up unit of the cascode at 10 uA
xccasp vcasp VDD cap_cmim w=25.8u l=25.8u  $ 1 pF holds the gate through the cascodes' source steps
xmcasnsource vcasn pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA
xrcasndrop casnfoot VSS VSS rppd w=0.5u l=58u  $ 30 kohm, 0.3 V for the down dac and its switches
xmcasndiode vcasn vcasn casnfoot VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ one down unit of the cascode at 10 uA
xccasn vcasn VSS cap_cmim w=25.8u l=25.8u  $ 1 pF holds the gate through the cascodes' source steps

* force select, only while enabled
xinvsel1 fsel1b FSEL1 VDD VSS sg13g2_inv_1
xinvsel0 fsel0b FSEL0 VDD VSS sg13g2_inv_1
xnandlow forcelowb FRC fsel1b FSEL0 EN VDD VSS sg13g2_nand4_1
xnandhigh forcehighb FRC FSEL1 fsel0b EN VDD VSS sg13g2_nand4_1
xxnormid selmid FSEL1 FSEL0 VDD VSS sg13g2_xnor2_1
xnandmid forcemidb FRC selmid EN VDD VSS sg13g2_nand3_1
xinvlow forcelow forcelowb VDD VSS sg13g2_inv_1
xinvhigh forcehigh forcehighb VDD VSS sg13g2_inv_1
xinvmid forcemid forcemidb VDD VSS sg13g2_inv_1
* force switches, vcp on the inner diffusions
xmforcenlow VCP forcelow force3 VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ carries the 3/8 tap, about 0.3 kohm; half width for less load on VCP
xmforceplow VCP forcelowb force3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ helps the nmos at ss and -40 C
xmforcenmid VCP forcemid force4 VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ wider than the pmos, so the two gate edges at release put no net charge on VCP
xmforcepmid VCP forcemidb force4 VDD sg13_lv_pmos w=17u l=0.13u ng=2 as=5.78p ad=3.23p ps=35.36u pd=17.76u  $ with the nmos about 0.6 kohm at mid-rail, 1.2 kohm with the ladder, a twelfth of R2
xmforcenhigh VCP forcehigh force5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ little gate drive at the 5/8 tap
xmforcephigh VCP forcehighb force5 VDD sg13_lv_pmos w=24u l=0.13u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u  $ carries the 5/8 tap, about 0.5 kohm

* force ladder, powered only while FRC and EN are high
* 0.6 to 0.9 kohm at each tap with its switch, so VCP holds its tap within a tenth of the lag of C2 behind R2
xnandforceoff forceoff FRC EN VDD VSS sg13g2_nand2_2  $ drives the 128 um head
xinvforceon forceon forceoff VDD VSS sg13g2_inv_2  $ drives the 40 um foot
xmforcehead forcetop forceoff VDD VDD sg13_lv_pmos w=128u l=0.13u ng=16 as=26.21p ad=24.32p ps=150.6u pd=134.1u  $ about 20 ohm, off in lock
xrforce7 forcetop force7 VSS rppd w=4u l=4.2u  $ 20 ohm short of the unit for the head, so the taps stay within 1 mV
xrforce6 force7 force6 VSS rppd w=4u l=4.5u  $ about 300 ohm, 0.5 mA through 2.4 kohm while forcing
xrforce5 force6 force5 VSS rppd w=4u l=4.5u  $ equal units keep the taps at eighths of vdd
xrforce4 force5 force4 VSS rppd w=4u l=4.5u  $ equal units keep the taps at eighths of vdd
xrforce3 force4 force3 VSS rppd w=4u l=4.5u  $ equal units keep the taps at eighths of vdd
xrforce2 force3 force2 VSS rppd w=4u l=4.5u  $ equal units keep the taps at eighths of vdd
xrforce1 force2 force1 VSS rppd w=4u l=4.5u  $ equal units keep the taps at eighths of vdd
xrforce0 force1 forcebottom VSS rppd w=4u l=4.2u  $ 20 ohm short of the unit for the foot
xmforcefoot forcebottom forceon VSS VSS sg13_lv_nmos w=40u l=0.13u ng=4 as=10.92p ad=7.6p ps=62.18u pd=41.52u  $ about 20 ohm like the head
xrforcerest force4 restfoot VSS rppd w=0.5u l=38.5u  $ 20 kohm holds the idle ladder at vdd/2, so each off switch has 0.3 V or more of reverse gate drive
xmrestn restfoot EN tap4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ a few kohm beside the 20 kohm, carries only leakage
xmrestp restfoot enb tap4 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a few kohm beside the 20 kohm, carries only leakage

* idle ladder hold while disabled
* with the ratio ladder off, tap4 sits at vss and would leave the nmos force switches with no reverse gate
* drive, so the rest resistor is opened and a 2.4 Mohm divider holds the idle ladder near vdd/2 for 0.5 uA
xrholdhigh VDD force4 VSS rhigh w=0.5u l=368u  $ 1.2 Mohm, rhigh for the highest sheet resistance in the kit
xrholdlow force4 VSS VSS rhigh w=0.5u l=368u  $ equal halves, so the divider pulls nothing from the running ladder
.ends cp
