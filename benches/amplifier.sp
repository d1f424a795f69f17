sigstep residue amplifier settling on the largest residue

.param residue=23.4m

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

* Input of 1.5 lsb1, sampled with every bit at vcm. A first conversion of the opposite
* residue leaves it on the stage-2 plates, as a conversion before would.
vinpsrc inpsrc 0 pwl(0 {0.25-residue/2} 400n {0.25-residue/2} 400.2n {0.25+residue/2})
rinp inpsrc vinp 50
vinnsrc innsrc 0 pwl(0 {0.25+residue/2} 400n {0.25+residue/2} 400.2n {0.25-residue/2})
rinn innsrc vinn 50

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

* Precharge to 150 ns. The first conversion samples to 150 ns and amplifies from 251.5 ns,
* the measured one samples from 450 ns to 550 ns and amplifies from 751.5 ns.
vpre prein 0 pwl(0 0 150n 0 150.2n {vdd})
xpre prein vssa vssa vdda vdda pre sky130_fd_sc_hd__inv_1
xpreb pre vssa vssa vdda vdda preb sky130_fd_sc_hd__inv_1
vsmp smpin 0 pwl(0 0 150n 0 150.2n {vdd} 450n {vdd} 450.2n 0 550n 0 550.2n {vdd})
xsmp smpin vssa vssa vdda vdda smp sky130_fd_sc_hd__inv_2
xsmpb smp vssa vssa vdda vdda smpb sky130_fd_sc_hd__inv_2
vorst orstin 0 pwl(0 0 250.5n 0 250.7n {vdd} 450.5n {vdd} 450.7n 0 750.5n 0 750.7n {vdd})
xorst orstin vssa vssa vdda vdda orst sky130_fd_sc_hd__inv_2
xorstb orst vssa vssa vdda vdda orstb sky130_fd_sc_hd__inv_2
vamp ampin 0 pwl(0 {vdd} 251.5n {vdd} 251.7n 0 401.5n 0 401.7n {vdd} 751.5n {vdd} 751.7n 0)
xamp ampin vssa vssa vdda vdda amp sky130_fd_sc_hd__inv_2
xampb amp vssa vssa vdda vdda ampb sky130_fd_sc_hd__inv_2

* stage 2 tracks during precharge and each amplify
vtrk trkin 0 pwl(0 0 150n 0 150.2n {vdd} 251.5n {vdd} 251.7n 0 401.5n 0 401.7n {vdd} 751.5n {vdd} 751.7n 0)
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2

* stage 1 and its comparator, amplifier, stage 2 and its comparator
xdac1 vinp vinn xp xn vrefp vcm vrefn smp smpb low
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
save v(outp) v(outn) v(amp) v(vdda) v(xota.tail) v(xp) v(xn)
tran 0.05n 1150n 0 0.5n

* The measured amplify phase is held for 400 ns, against 150 ns in a conversion, and the
* final value is the mean of its last 50 ns. The output must stay inside the band through
* that window, or no settling time is given.
let vdiff = v(outp)-v(outn)
let half = v(vdda)[0]/2
meas tran tamp when v(amp)=half rise=2
meas tran vreset find vdiff at=750n
meas tran vfinal avg vdiff from=1100n to=1150n
let band = 0.005*abs(vfinal-vreset)
let outside = abs(vdiff-vfinal)-band
meas tran tenter when outside=0 cross=last
meas tran latest max outside from=1100n to=1150n
if latest < 0
  let settle_ns = (tenter-tamp)*1e9
  echo settle_ns = $&settle_ns
else
  echo settle_ns = failed
end

* closed-loop gain from the residue held on the stage-1 top plates
let vtopdiff = v(xp)-v(xn)
meas tran vtop find vtopdiff at=750n
let gain = (vfinal-vreset)/vtop
echo gain = $&gain

* the measured amplify phase, for the datasheet's settling plot
set wr_singlescale
set wr_vecnames
wrdata amplifier.txt vdiff v(amp)

let tailvds = v(vdda)-v(xota.tail)
meas tran tailmin min tailvds from=600n to=750n
let tail_vds_v = tailmin
echo tail_vds_v = $&tail_vds_v
.endc

.end
