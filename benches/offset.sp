sigstep residue amplifier offset left at the stage-2 input after input-offset storage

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

* Precharge to 100 ns, then reset with the stage-1 plates held at vcm as in a
* measurement cycle, amplify a zero residue from 401.5 ns and hold from 551.5 ns.
vpre prein 0 pwl(0 0 100n 0 100.2n {vdd})
xpre prein vssa vssa vdda vdda pre sky130_fd_sc_hd__inv_1
xpreb pre vssa vssa vdda vdda preb sky130_fd_sc_hd__inv_1
vrst rstin 0 pwl(0 0 350n 0 350.2n {vdd})
xrst rstin vssa vssa vdda vdda rst sky130_fd_sc_hd__inv_2
vorst orstin 0 pwl(0 0 400.5n 0 400.7n {vdd})
xorst orstin vssa vssa vdda vdda orst sky130_fd_sc_hd__inv_2
xorstb orst vssa vssa vdda vdda orstb sky130_fd_sc_hd__inv_2
vamp ampin 0 pwl(0 {vdd} 401.5n {vdd} 401.7n 0 551.5n 0 551.7n {vdd})
xamp ampin vssa vssa vdda vdda amp sky130_fd_sc_hd__inv_2
xampb amp vssa vssa vdda vdda ampb sky130_fd_sc_hd__inv_2
vtrk trkin 0 pwl(0 0 401.5n 0 401.7n {vdd} 551.5n {vdd} 551.7n 0)
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2

* stage 1 and its comparator, amplifier, stage 2 and its comparator
xdac1 vcm vcm xp xn vrefp vcm vrefn low high rst
+ high high high high high high high low low low low low low low low low low low low low low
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
save v(tp2) v(tn2)
tran 0.1n 580n 0 1n

* At r = 1.25 a stage-2 count is 3.125 mV, and D+ and D- sit 20 counts out of the 24
* that stage 2 spans, so 12.5 mV is left on each side. The comparator (7.5 mV) and noise
* (1.5 mV) at 3 sigma take 7.65 mV of it in quadrature, and this draw's offset is added
* to that as it stands.
let top = v(tp2)-v(tn2)
meas tran held avg top from=565n to=580n
let offset_mv = held*1e3
let others_mv = sqrt(7.5^2+1.5^2)
let dplus_headroom_mv = 12.5-offset_mv-others_mv
let dminus_headroom_mv = 12.5+offset_mv-others_mv
echo offset_mv = $&offset_mv
echo dplus_headroom_mv = $&dplus_headroom_mv
echo dminus_headroom_mv = $&dminus_headroom_mv
.endc

.end
