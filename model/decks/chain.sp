chain: C0 injection through the residue amplifier onto the held stage-2 plates, then the stage-1 steps

* supplies, references and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
vrefpsrc refpsrc 0 0.5
rrefp refpsrc vrefp 50
crefp vrefp 0 100p
vcmsrc cmsrc 0 0.25
rcm cmsrc vcm 50
ccm vcm 0 100p
vrefnsrc refnsrc 0 0
rrefn refnsrc vrefn 50
crefn vrefn 0 100p
ibias vdda ibias 2u

* input parked at mid-scale, never sampled
vinp vinp 0 0.25
vinn vinn 0 0.25

* static gate levels
vhigh highin 0 0
xhigh highin vssa vssa vdda vdda high sky130_fd_sc_hd__inv_2
vlow lowin 0 {vdd}
xlow lowin vssa vssa vdda vdda low sky130_fd_sc_hd__inv_2

* clock, rising at every 50 ns, and cmfb phases, clk high and clk low with 0.5 ns gaps
vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
vphi1 phi1in 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.8n 50n)
xphi1 phi1in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__inv_1
xphi1b phi1 vssa vssa vdda vdda phi1b sky130_fd_sc_hd__inv_1
vphi2 phi2in 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.8n 50n)
xphi2 phi2in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__inv_1
xphi2b phi2 vssa vssa vdda vdda phi2b sky130_fd_sc_hd__inv_1

* The plus cycle starts at 200 ns and the minus cycle at 1200 ns, each as the controller
* runs a measurement cycle: top plates reset in cycles 0 and 1, C0 crosses to the other
* reference at cycle 2, amplify and track in cycles 3 to 5, the amplifier in reset again
* from cycle 7, and comparator 2 evaluating in the second half of cycles 6 to 17.
vpre prein 0 pwl(0 0 150n 0 150.2n {vdd})
xpre prein vssa vssa vdda vdda pre sky130_fd_sc_hd__inv_1
xpreb pre vssa vssa vdda vdda preb sky130_fd_sc_hd__inv_1
vrst rstin 0 pwl(0 0 300n 0 300.2n {vdd} 1200n {vdd} 1200.2n 0 1300n 0 1300.2n {vdd}
+ 1600n {vdd} 1600.2n 0 1700n 0 1700.2n {vdd})
xrst rstin vssa vssa vdda vdda rst sky130_fd_sc_hd__inv_2
vorst orstin 0 pwl(0 0 350n 0 350.2n {vdd} 550n {vdd} 550.2n 0 1350n 0 1350.2n {vdd} 1550n {vdd} 1550.2n 0)
xorst orstin vssa vssa vdda vdda orst sky130_fd_sc_hd__inv_2
xorstb orst vssa vssa vdda vdda orstb sky130_fd_sc_hd__inv_2
vamp ampin 0 pwl(0 {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd} 1350n {vdd} 1350.2n 0 1500n 0 1500.2n {vdd})
xamp ampin vssa vssa vdda vdda amp sky130_fd_sc_hd__inv_2
xampb amp vssa vssa vdda vdda ampb sky130_fd_sc_hd__inv_2
vtrk trkin 0 pwl(0 0 150n 0 150.2n {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd} 1350n {vdd} 1350.2n 0 1500n 0 1500.2n {vdd})
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2
ven2b en2b 0 pwl(0 {vdd} 500n {vdd} 500.2n 0 1100n 0 1100.2n {vdd} 1500n {vdd} 1500.2n 0 2100n 0 2100.2n {vdd})
xclk2 clk en2b vssa vssa vdda vdda clk2 sky130_fd_sc_hd__nor2_1

* C0 starts low and crosses high in the plus cycle, the reverse in the minus cycle
vc0hi c0hi 0 pwl(0 0 300n 0 300.2n {vdd} 1300n {vdd} 1300.2n 0 1750n 0 1750.2n {vdd} 1790n {vdd} 1790.2n 0)
vc0lo c0lo 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 1300n 0 1300.2n {vdd} 1550n {vdd} 1550.2n 0
+ 1790n 0 1790.2n {vdd} 1830n {vdd} 1830.2n 0)
xdrv6 c0hi c0lo m6 h6 l6 vdda vssa swdrv

* Stage 1 is free once the minus cycle's amplify phase ends, so its steps are taken while
* stage 2 votes. From 1700 ns the top plates float at vcm and C0 steps up, across to the
* other reference and back to vcm, 40 ns apart. Then the 32-unit group steps up and each
* smaller one down, 40 ns apart from 1870 ns, as a conversion would take them.
vg5 g5 0 pwl(0 0 1870n 0 1870.2n {vdd})
vg4 g4 0 pwl(0 0 1910n 0 1910.2n {vdd})
vg3 g3 0 pwl(0 0 1950n 0 1950.2n {vdd})
vg2 g2 0 pwl(0 0 1990n 0 1990.2n {vdd})
vg1 g1 0 pwl(0 0 2030n 0 2030.2n {vdd})
vg0 g0 0 pwl(0 0 2070n 0 2070.2n {vdd})
xdrv5 g5 low m5 h5 l5 vdda vssa swdrv
xdrv4 low g4 m4 h4 l4 vdda vssa swdrv
xdrv3 low g3 m3 h3 l3 vdda vssa swdrv
xdrv2 low g2 m2 h2 l2 vdda vssa swdrv
xdrv1 low g1 m1 h1 l1 vdda vssa swdrv
xdrv0 low g0 m0 h0 l0 vdda vssa swdrv

* stage 1 with its comparator in reset, amplifier, stage 2 with its comparator clocked
xdac1 vinp vinn xp xn vrefp vcm vrefn low high rst
+ m6 m5 m4 m3 m2 m1 m0 h6 h5 h4 h3 h2 h1 h0 l6 l5 l4 l3 l2 l1 l0
+ vdda vssa cdac1
xcmp1 xp xn low cmp1p cmp1n vdda vssa comparator
xbias ibias vbp vbpc vbn vbnc vdda vssa bias
xota xp xn outp outn amp ampb orst orstb phi1 phi1b phi2 phi2b pre preb vcm vrefp
+ vbp vbpc vbn vbnc vdda vssa ota
xdac2 outp outn tp2 tn2 vrefp vcm vrefn trk trkb
+ high high high high high high high low low low low low low low low low low low low low low
+ high high high high vdda vssa cdac2
xcmp2 tp2 tn2 clk2 cmp2p cmp2n vdda vssa comparator

.control
save v(tp2) v(tn2) v(xp) v(xn)
tran 0.2n 2110n 0 2n
let top = v(tp2) - v(tn2)

* held plates 15 ns after tracking ends, and as the five votes see them, just before
* each of the evaluations in cycles 13 to 17
meas tran plus find top at=515n
meas tran minus find top at=1515n
let vote_plus = 0
let vote_minus = 0
let cycle = 13
while cycle < 18
  let before = 200n + 50n * cycle + 24n
  meas tran level find top at=$&before
  let vote_plus = vote_plus + level / 5
  let before = before + 1000n
  meas tran level find top at=$&before
  let vote_minus = vote_minus + level / 5
  let cycle = cycle + 1
end
let inject_mv = (plus - minus) / 2 * 1000
let offset_mv = (plus + minus) / 2 * 1000
let inject_voted_mv = (vote_plus - vote_minus) / 2 * 1000
let offset_voted_mv = (vote_plus + vote_minus) / 2 * 1000
echo inject_mv = $&inject_mv
echo offset_mv = $&offset_mv
echo inject_voted_mv = $&inject_voted_mv
echo offset_voted_mv = $&offset_voted_mv

* stage-1 steps at each top plate, in mV, as magnitudes: C0 up and across, then the groups
let index = 0
while index < 8
  let edge = 1790n + 40n * index
  if index < 2
    let edge = 1750n + 40n * index
  end
  let before = edge - 2n
  let after = edge + 36n
  meas tran positive_before find v(xp) at=$&before
  meas tran positive_after find v(xp) at=$&after
  meas tran negative_before find v(xn) at=$&before
  meas tran negative_after find v(xn) at=$&after
  let step_p_mv = abs(positive_after - positive_before) * 1000
  let step_n_mv = abs(negative_after - negative_before) * 1000
  if index = 0
    echo c0_high_p_mv = $&step_p_mv
    echo c0_high_n_mv = $&step_n_mv
  end
  if index = 1
    echo c0_swing_p_mv = $&step_p_mv
    echo c0_swing_n_mv = $&step_n_mv
  end
  if index > 1
    echo step_p_mv = $&step_p_mv
    echo step_n_mv = $&step_n_mv
  end
  let index = index + 1
end
.endc

.end
