chain: C0 injection through the residue amplifier onto the held stage-2 plates, both signs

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

* cmfb phases, clk high and clk low with 0.5 ns gaps
vphi1 phi1in 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.8n 50n)
xphi1 phi1in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__inv_1
xphi1b phi1 vssa vssa vdda vdda phi1b sky130_fd_sc_hd__inv_1
vphi2 phi2in 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.8n 50n)
xphi2 phi2in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__inv_1
xphi2b phi2 vssa vssa vdda vdda phi2b sky130_fd_sc_hd__inv_1

* The plus cycle starts at 200 ns and the minus cycle at 800 ns, each as the controller
* runs a measurement cycle: top plates reset in cycles 0 and 1, C0 crosses to the other
* reference at cycle 2, amplify and track in cycles 3 to 5, and the amplifier is reset
* again from cycle 7. The reset between them is 400 ns, against 800 ns in the converter.
vpre prein 0 pwl(0 0 150n 0 150.2n {vdd})
xpre prein vssa vssa vdda vdda pre sky130_fd_sc_hd__inv_1
xpreb pre vssa vssa vdda vdda preb sky130_fd_sc_hd__inv_1
vrst rstin 0 pwl(0 0 300n 0 300.2n {vdd} 800n {vdd} 800.2n 0 900n 0 900.2n {vdd})
xrst rstin vssa vssa vdda vdda rst sky130_fd_sc_hd__inv_2
vorst orstin 0 pwl(0 0 350n 0 350.2n {vdd} 550n {vdd} 550.2n 0 950n 0 950.2n {vdd})
xorst orstin vssa vssa vdda vdda orst sky130_fd_sc_hd__inv_2
xorstb orst vssa vssa vdda vdda orstb sky130_fd_sc_hd__inv_2
vamp ampin 0 pwl(0 {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd} 950n {vdd} 950.2n 0 1100n 0 1100.2n {vdd})
xamp ampin vssa vssa vdda vdda amp sky130_fd_sc_hd__inv_2
xampb amp vssa vssa vdda vdda ampb sky130_fd_sc_hd__inv_2
vtrk trkin 0 pwl(0 0 150n 0 150.2n {vdd} 350n {vdd} 350.2n 0 500n 0 500.2n {vdd} 950n {vdd} 950.2n 0 1100n 0 1100.2n {vdd})
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2

* C0 starts low and crosses high in the plus cycle, the reverse in the minus cycle
vc0hi c0hi 0 pwl(0 0 300n 0 300.2n {vdd} 800n {vdd} 800.2n {vdd} 900n {vdd} 900.2n 0)
vc0lo c0lo 0 pwl(0 {vdd} 300n {vdd} 300.2n 0 900n 0 900.2n {vdd})
xdrv6 c0hi c0lo m6 h6 l6 vdda vssa swdrv

* stage 1 with its comparator in reset, amplifier, stage 2 with its comparator in reset
xdac1 vinp vinn xp xn vrefp vcm vrefn low high rst
+ m6 high high high high high high h6 low low low low low low l6 low low low low low low
+ vdda vssa cdac1
xcmp1 xp xn low cmp1p cmp1n vdda vssa comparator
xbias ibias vbp vbpc vbn vbnc vdda vssa bias
xota xp xn outp outn amp ampb orst orstb phi1 phi1b phi2 phi2b pre preb vcm vrefp
+ vbp vbpc vbn vbnc vdda vssa ota
xdac2 outp outn tp2 tn2 vrefp vcm vrefn trk trkb
+ high high high high high high high low low low low low low low low low low low low low low
+ high high high high vdda vssa cdac2
xcmp2 tp2 tn2 low cmp2p cmp2n vdda vssa comparator

.control
save v(tp2) v(tn2) v(outp) v(outn)
tran 0.2n 1120n
let top = v(tp2) - v(tn2)
meas tran plus find top at=515n
meas tran minus find top at=1115n
meas tran amplified find v(outp)-v(outn) at=499n
let inject_mv = (plus - minus) / 2 * 1000
let offset_mv = (plus + minus) / 2 * 1000
let output_mv = amplified * 1000
echo inject_mv = $&inject_mv
echo offset_mv = $&offset_mv
echo output_mv = $&output_mv
.endc

.end
