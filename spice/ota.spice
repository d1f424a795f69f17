.subckt ota xp xn outp outn amp ampb orst orstb phi1 phi1b phi2 phi2b pre preb vcm vcmo
+ vbp vbpc vbn vbnc vdda vssa

* input pair
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=76 mult=76 $ 76 uA for 0.5% settling in 120 ns at ss and 110 C, w/l of 4 as at 0.25 uA/um on the l 1.0 row, l 2 for matching
xinp pairn gatep tail tail sky130_fd_pr__pfet_01v8 w=192 l=0.2 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 38 um2 for an offset sigma near 2 mV, which offset storage passes once
xinn pairp gaten tail tail sky130_fd_pr__pfet_01v8 w=192 l=0.2 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ 38 um2 for an offset sigma near 2 mV, which offset storage passes once

* The input drains are cascoded by pfets whose gates sit at ground, so each drain rests
* one source-gate voltage above ground and the pair keeps 0.4 V or more across it. The
* pair's own gm/gds of 26 at ff would otherwise cap the gain below 60 dB.
xcinp foldn vssa pairn pairn sky130_fd_pr__pfet_01v8 w=48 l=0.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/gds 39 at 0.6 uA/um (tt, l 0.25 row)
xcinn foldp vssa pairp pairp sky130_fd_pr__pfet_01v8 w=48 l=0.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/gds 39 at 0.6 uA/um (tt, l 0.25 row)

* folded cascode
xsinkn foldn vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 $ 32 of 42 uA at 0.5 uA/um, gm/gds 55 at 0.2 V
xsinkp foldp vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32 $ 32 of 42 uA at 0.5 uA/um, gm/gds 55 at 0.2 V
xtrimn foldn cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 $ cmfb share, 10 of 42 uA, sink unit so vbn is its rest voltage
xtrimp foldp cmfb vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10 $ cmfb share, 10 of 42 uA, sink unit so vbn is its rest voltage
xcasn coren vbnc foldn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 4 uA, gm/gds 125 between the l 0.5 and 1.0 rows
xcasp corep vbnc foldp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 4 uA, gm/gds 125 between the l 0.5 and 1.0 rows
xtopn topn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ 4 uA, tail unit
xtopp topp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ 4 uA, tail unit
xpcasn coren vbpc topn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ gm/gds 117 at 0.5 uA/um (tt, l 0.5 row)
xpcasp corep vbpc topp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ gm/gds 117 at 0.5 uA/um (tt, l 0.5 row)

* Loop probes for the stability testbench, 0 V in every other use. Each is a short that
* the layout draws as a wire, so LVS reads corep and outp as one net (coren and outn too).
vprobep corep outp 0
vproben coren outn 0

* amplify
xampp xp amp sump vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 340 ohm at 0.25 V (ss, 1346 ohm um)
xampn xn amp sumn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 340 ohm at 0.25 V (ss, 1346 ohm um)
xampdp sump ampb sump vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
xampdn sumn ampb sumn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy

* unity-gain reset and summing nodes held at vcm
xrstp gatep orst outn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 680 ohm at 0.5 V (ss, 2737 ohm um)
xrstn gaten orst outp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 680 ohm at 0.5 V (ss, 2737 ohm um)
xrstdp gatep orstb gatep vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
xrstdn gaten orstb gaten vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy
xholdp sump orst vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 670 ohm at 0.25 V (ss)
xholdn sumn orst vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 670 ohm at 0.25 V (ss)

* Offset storage, sized for the noise it freezes when orst falls, which reaches stage 2
* times (C1 + Cp1) / Cf. The reset switch leaves about kT/Cos on each gate, so Cos grew
* instead of the output load: 13 pF more on the outputs of a 1.5 pF Cos still left 0.36 mV.
xcosp gatep sump sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF, 0.31 mV frozen at the stage-2 input (tt, estimate from .noise)
xcosn gaten sumn sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF, 0.31 mV frozen at the stage-2 input (tt, estimate from .noise)

* feedback, 16 units a side
xcfp0 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp1 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp2 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp3 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp4 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp5 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp6 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp7 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp8 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp9 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp10 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp11 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp12 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp13 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp14 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfp15 sump outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn0 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn1 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn2 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn3 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn4 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn5 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn6 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn7 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn8 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn9 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn10 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn11 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn12 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn13 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn14 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcfn15 sumn outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* cmfb
xccp cmfb outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, couples the output common mode to the trim gates
xccn cmfb outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, couples the output common mode to the trim gates
xcsp refp sensep sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, a sixth of the cmfb node, refreshed each reset cycle
xcsn refn sensen sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, a sixth of the cmfb node, refreshed each reset cycle

* phase 1, sampling caps across vcmo and vbn
xs1sp sensep phi1 vcmo vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1spb sensep phi1b vcmo vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1rp refp phi1 vbn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1rpb refp phi1b vbn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1sn sensen phi1 vcmo vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1snb sensen phi1b vcmo vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1rn refn phi1 vbn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1rnb refn phi1b vbn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Phase 2 joins the sampling caps to the outputs only while orst is high. Joined during
* amplify, they would pull each output 2% of the way back to vcmo every cycle.
xs2sp sensep phi2 senselinkp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2spb sensep phi2b senselinkp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2sp senselinkp orst outp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2rp refp orst reflinkp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2rp reflinkp phi2 cmfb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2rpb reflinkp phi2b cmfb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2sn sensen phi2 senselinkn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2snb sensen phi2b senselinkn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2sn senselinkn orst outn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2rn refn orst reflinkn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2rn reflinkn phi2 cmfb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2rnb reflinkn phi2b cmfb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cmfb precharge
xpop outp pre vcmo vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpopb outp preb vcmo vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpon outn pre vcmo vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xponb outn preb vcmo vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpctl cmfb pre vbn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpctlb cmfb preb vbn vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwsp sump vssa 10f $ summing node, 16 cf units and cos
cwsn sumn vssa 10f $ summing node, 16 cf units and cos
cwop outp vssa 20f $ output to cdac2 and the cf array
cwon outn vssa 20f $ output to cdac2 and the cf array
cwgp gatep vssa 5f $ gate to cos
cwgn gaten vssa 5f $ gate to cos
.ends ota
