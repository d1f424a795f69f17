sigstep measurement noise per code at the stage-2 input, estimated from .noise

.param transfer=4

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

* differential input, driven only to size the stage-1 top plate
vinpsrc inpsrc 0 dc 0.25 ac 1
rinp inpsrc vinp 50
vinnsrc innsrc 0 dc 0.25 ac 1 180
rinn innsrc vinn 50

* static gate levels
vhigh highin 0 0
xhigh highin vssa vssa vdda vdda high sky130_fd_sc_hd__inv_2
vlow lowin 0 {vdd}
xlow lowin vssa vssa vdda vdda low sky130_fd_sc_hd__inv_2

* configuration gate levels, reset with stage 1 sampling to start
vsmp smpin 0 0
xsmp smpin vssa vssa vdda vdda smp sky130_fd_sc_hd__inv_2
xsmpb smp vssa vssa vdda vdda smpb sky130_fd_sc_hd__inv_2
vrst rstin 0 {vdd}
xrst rstin vssa vssa vdda vdda rst sky130_fd_sc_hd__inv_2
vamp ampin 0 {vdd}
xamp ampin vssa vssa vdda vdda amp sky130_fd_sc_hd__inv_2
xampb amp vssa vssa vdda vdda ampb sky130_fd_sc_hd__inv_2
vorst orstin 0 0
xorst orstin vssa vssa vdda vdda orst sky130_fd_sc_hd__inv_2
xorstb orst vssa vssa vdda vdda orstb sky130_fd_sc_hd__inv_2
vtrk trkin 0 {vdd}
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2

* Reset ends just after the clock rises, so the cmfb is held in phase 1.
vphi1 phi1in 0 0
xphi1 phi1in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__inv_1
xphi1b phi1 vssa vssa vdda vdda phi1b sky130_fd_sc_hd__inv_1
vphi2 phi2in 0 {vdd}
xphi2 phi2in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__inv_1
xphi2b phi2 vssa vssa vdda vdda phi2b sky130_fd_sc_hd__inv_1

* stage 1 and its comparator, amplifier, stage 2 and its comparator
xdac1 vinp vinn xp xn vrefp vcm vrefn smp smpb rst
+ high high high high high high high low low low low low low low low low low low low low low
+ vdda vssa cdac1
xcmp1 xp xn low cmp1p cmp1n vdda vssa comparator
xbias ibias vbp vbpc vbn vbnc vdda vssa bias
xota xp xn outp outn amp ampb orst orstb phi1 phi1b phi2 phi2b low high vcm vrefp
+ vbp vbpc vbn vbnc vdda vssa ota
xdac2 outp outn tp2 tn2 vrefp vcm vrefn trk trkb
+ high high high high high high high low low low low low low low low low low low low low low
+ high high high high vdda vssa cdac2
xcmp2 tp2 tn2 low cmp2p cmp2n vdda vssa comparator

* simulation temperature, for kT/C
btemperature temperature 0 v=temper

* one feedback unit alone, to size cf
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
vunit unit 0 dc 0 ac 1

* Operating-point ties on plates that hold charge alone. They are noiseless, because
* each would otherwise add the kT/C of its own plate. The gates are tied to the outputs as
* the reset switches join them, because tied to a fixed level the amplifier's own offset in
* a mismatch draw drives it open loop to a rail and the amplify-phase estimate reads high.
rxp xp vcm 1e9 noisy=0
rxn xn vcm 1e9 noisy=0
rtp tp2 vrefp 1e9 noisy=0
rtn tn2 vrefp 1e9 noisy=0
rgatep xota.gatep outn 1e9 noisy=0
rgaten xota.gaten outp 1e9 noisy=0
rcmfbp xota.cmfb outp 1e9 noisy=0
rcmfbn xota.cmfb outn 1e9 noisy=0

* When orst falls, cos keeps v(gate) - v(sum) and cf keeps v(sum) - v(out). Once the
* summing node has joined the stage-1 top plate and the gates are back at virtual ground,
* charge balance leaves the output moved by -transfer*(v(gate) - v(sum)) - (v(gate) - v(out))
* on each side, where transfer = (C1 + Cp1) / Cf.
bfrozen frozen 0 v={transfer}*((v(xota.gaten)-v(xota.sumn))-(v(xota.gatep)-v(xota.sump)))
+ +(v(xota.gaten)-v(outp))-(v(xota.gatep)-v(outn))

.control
op
let supply = v(vdda)
set supply = "$&supply"
let celsius = v(temperature)
set celsius = "$&celsius"

* transfer from the stage-1 top plate and one feedback unit
ac lin 1 100k 100k
let topplate = abs(imag(i(vinpsrc)))/(2*pi*100e3)
let feedback = 16*abs(imag(i(vunit)))/(2*pi*100e3)
let ratio = topplate/feedback
set ratio = "$&ratio"
set topplate = "$&topplate"
set feedback = "$&feedback"
alterparam transfer = $ratio
reset

* noise frozen when reset ends, with stage 1 holding
alter vsmp dc = $supply
noise v(frozen) vinpsrc dec 20 1k 10g
set frozen = "$curplot"

* noise the stage-2 plates take when tracking ends
alter vamp dc = 0
alter vorst dc = $supply
alter vtrk dc = 0
noise v(tp2,tn2) vinpsrc dec 20 1k 10g
set amplify = "$curplot"

* The stage-1 reset leaves kT/(C1 + Cp1) on each top plate. The comparator's share is not
* simulated here: the model adds it from the comparator deck's .noise estimate.
let frozen_est_mv = {$frozen}.onoise_total*1e3
let amplify_est_mv = {$amplify}.onoise_total*1e3
let stage1_ktc_mv = $ratio*sqrt(2*boltz*($celsius+273.15)/$topplate)*1e3
let amplifier_ktc_est_mv = sqrt(frozen_est_mv^2+amplify_est_mv^2+stage1_ktc_mv^2)

echo Noise figures are estimates from .noise, because the devices are silent in transient.
echo transfer = $ratio
let topplate_ff = $topplate*1e15
let unit_ff = $feedback/16*1e15
echo topplate_ff = $&topplate_ff
echo unit_ff = $&unit_ff
echo frozen_est_mv = $&frozen_est_mv
echo amplify_est_mv = $&amplify_est_mv
echo stage1_ktc_mv = $&stage1_ktc_mv
echo amplifier_ktc_est_mv = $&amplifier_ktc_est_mv
.endc

.end
