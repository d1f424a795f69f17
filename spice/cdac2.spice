.subckt cdac2 inp inn tp tn vrefp vcm vrefn trk trkb m5 m4 m3 m2 m1 m0 mq h5 h4 h3 h2 h1 h0 hq l5 l4 l3 l2 l1 l0 lq cal3 cal2 cal1 cal0 vdda vssa

* The main array sits behind a 14-unit attenuation capacitor and is reset to vcm while
* tracking. Placed on the top plate itself, an 8 q step would need a fractional 3.1 units.
* Wiring comes from the extraction of the drawn array, so this netlist alone reads r near 1.0.

* positive tracking switch
xtracknp tp trk inp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 2.7k at 0.5 V ss, 1.6 ns on 0.55 pF
xtrackpp tp trkb inp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the nfet for injection

* positive scaling capacitor, 17.7 units put 64 r at 71 to 76 at the corners on the extracted array
xscalep_0 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_1 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_2 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_3 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_4 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_5 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_6 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_7 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_8 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_9 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_10 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_11 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_12 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_13 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_14 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_15 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_16 tp vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalep_17 tp vssa sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ trimmed to hold r, which the larger bridge's load on ap raised by 0.5%

* positive calibration array
xcalp0_0 tp kp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp1_0 tp kp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp1_1 tp kp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp2_0 tp kp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp2_1 tp kp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp2_2 tp kp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp2_3 tp kp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_0 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_1 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_2 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_3 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_4 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_5 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_6 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalp3_7 tp kp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalswp0 kp0 cal0 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ one minimum switch a unit, so the junction left on a removed group grows with its units
xcalswp1 kp1 cal1 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one minimum switch a unit, so the junction left on a removed group grows with its units
xcalswp2 kp2 cal2 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one minimum switch a unit, so the junction left on a removed group grows with its units
xcalswp3 kp3 cal3 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one minimum switch a unit, so the junction left on a removed group grows with its units

* positive attenuation capacitor
xattp_0 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_1 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_2 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_3 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_4 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_5 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_6 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_7 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_8 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_9 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_10 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_11 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_12 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattp_13 tp ap sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* positive main array
xcp5_0 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_1 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_2 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_3 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_4 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_5 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_6 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp5_7 ap dp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_0 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_1 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_2 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_3 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_4 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_5 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_6 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_7 ap dp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_0 ap dp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_1 ap dp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_2 ap dp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_3 ap dp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_0 ap dp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp2_1 ap dp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp1_0 ap dp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbridgep_0 ap bp sky130_fd_pr__cap_mim_m3_1 w=2.16 l=2.16 $ with _1 and _2, 2.57 units: one unit, the half unit and the 11 fF of bp wiring in extraction
xbridgep_1 ap bp sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ outboard part
xbridgep_2 ap bp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ outboard part, set on the extracted array for the half-q and quarter-q steps
xcp0_0 bp dp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpq_0 bp dpq sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ half unit, the quarter-q step: 0.249 q with its dpq wiring on the extracted array at tt
xresetap ap trk vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, settles in tracking
xresetbp bp trk vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, settles in tracking

* positive bottom-plate switches
xmp5 dp5 m5 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.4 ns at ss (2737 ohm um at 0.5 V)
xhp5 dp5 h5 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp5 dp5 l5 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 dp4 m4 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp4 dp4 h4 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp4 dp4 l4 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 dp3 m3 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp3 dp3 h3 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3 dp3 l3 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 dp2 m2 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp2 dp2 h2 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 dp2 l2 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 dp1 m1 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp1 dp1 h1 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp1 dp1 l1 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp0 dp0 m0 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp0 dp0 h0 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp0 dp0 l0 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpq dpq mq vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size as for the unit, half its load
xhpq dpq hq vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpq dpq lq vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* negative tracking switch
xtracknn tn trk inn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 2.7k at 0.5 V ss, 1.6 ns on 0.55 pF
xtrackpn tn trkb inn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the nfet for injection

* negative scaling capacitor, 17.7 units put 64 r at 71 to 76 at the corners on the extracted array
xscalen_0 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_1 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_2 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_3 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_4 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_5 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_6 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_7 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_8 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_9 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_10 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_11 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_12 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_13 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_14 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_15 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_16 tn vssa sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xscalen_17 tn vssa sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ trimmed to hold r, which the larger bridge's load on an raised by 0.5%

* negative calibration array
xcaln0_0 tn kn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln1_0 tn kn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln1_1 tn kn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln2_0 tn kn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln2_1 tn kn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln2_2 tn kn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln2_3 tn kn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_0 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_1 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_2 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_3 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_4 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_5 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_6 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcaln3_7 tn kn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcalswn0 kn0 cal0 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ one minimum switch a unit, so the junction left on a removed group grows with its units
xcalswn1 kn1 cal1 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ one minimum switch a unit, so the junction left on a removed group grows with its units
xcalswn2 kn2 cal2 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ one minimum switch a unit, so the junction left on a removed group grows with its units
xcalswn3 kn3 cal3 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ one minimum switch a unit, so the junction left on a removed group grows with its units

* negative attenuation capacitor
xattn_0 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_1 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_2 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_3 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_4 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_5 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_6 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_7 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_8 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_9 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_10 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_11 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_12 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xattn_13 tn an sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* negative main array
xcn5_0 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_1 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_2 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_3 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_4 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_5 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_6 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn5_7 an dn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_0 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_1 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_2 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_3 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_4 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_5 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_6 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_7 an dn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_0 an dn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_1 an dn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_2 an dn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_3 an dn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_0 an dn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn2_1 an dn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn1_0 an dn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xbridgen_0 an bn sky130_fd_pr__cap_mim_m3_1 w=2.16 l=2.16 $ with _1 and _2, 2.57 units: one unit, the half unit and the 11 fF of bn wiring in extraction
xbridgen_1 an bn sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ outboard part
xbridgen_2 an bn sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ outboard part, set on the extracted array for the half-q and quarter-q steps
xcn0_0 bn dn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnq_0 bn dnq sky130_fd_pr__cap_mim_m3_1 w=1.34 l=1.34 $ half unit, the quarter-q step: 0.249 q with its dnq wiring on the extracted array at tt
xresetan an trk vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, settles in tracking
xresetbn bn trk vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, settles in tracking

* negative bottom-plate switches
xmn5 dn5 m5 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, 0.4 ns at ss (2737 ohm um at 0.5 V)
xhn5 dn5 h5 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln5 dn5 l5 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4 dn4 m4 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn4 dn4 h4 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln4 dn4 l4 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3 dn3 m3 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn3 dn3 h3 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln3 dn3 l3 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 dn2 m2 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn2 dn2 h2 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln2 dn2 l2 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1 dn1 m1 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn1 dn1 h1 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln1 dn1 l1 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn0 dn0 m0 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn0 dn0 h0 vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xln0 dn0 l0 vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnq dnq mq vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size as for the unit, half its load
xhnq dnq hq vrefn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlnq dnq lq vrefp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cdac2
