sigstep residue amplifier loop gain and phase margin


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

* configuration gate levels, set in the control section
vamp ampin 0 0
xamp ampin vssa vssa vdda vdda amp sky130_fd_sc_hd__inv_2
xampb amp vssa vssa vdda vdda ampb sky130_fd_sc_hd__inv_2
vorst orstin 0 {vdd}
xorst orstin vssa vssa vdda vdda orst sky130_fd_sc_hd__inv_2
xorstb orst vssa vssa vdda vdda orstb sky130_fd_sc_hd__inv_2
vtrk trkin 0 0
xtrk trkin vssa vssa vdda vdda trk sky130_fd_sc_hd__inv_2
xtrkb trk vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2
vphi1 phi1in 0 {vdd}
xphi1 phi1in vssa vssa vdda vdda phi1 sky130_fd_sc_hd__inv_1
xphi1b phi1 vssa vssa vdda vdda phi1b sky130_fd_sc_hd__inv_1
vphi2 phi2in 0 0
xphi2 phi2in vssa vssa vdda vdda phi2 sky130_fd_sc_hd__inv_1
xphi2b phi2 vssa vssa vdda vdda phi2b sky130_fd_sc_hd__inv_1

* stage 1 with every bottom plate at vcm, amplifier, stage 2 tracking, both comparators
xdac1 vcm vcm xp xn vrefp vcm vrefn low high low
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

* current injection of the loop probes
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* These ties only define the operating point of plates that hold charge alone. They are
* 1 Gohm, not 1 Tohm, because junction leakage at 110 C would otherwise set the plates.
rxp xp vcm 1e9
rxn xn vcm 1e9
rtp tp2 vrefp 1e9
rtn tn2 vrefp 1e9

* The ota's offset-storage gates and cmfb node hold charge alone as well, and are tied here
* by name rather than in the cell, which every transient deck simulates. .option rshunt
* would tie them to ground instead, which turns the cmfb off and rails the outputs.
rgatep xota.gatep vrefp 1e9
rgaten xota.gaten vrefp 1e9
rcmfbp xota.cmfb outp 1e9
rcmfbn xota.cmfb outn 1e9

.control
op
let supply = v(vdda)
set supply = "$&supply"

* The loops are broken at the probes between each core output and its output node
* (Middlebrook's voltage and current injection, driven differentially or in common).
* Configuration 0 is amplify, 1 and 2 are reset with the cmfb held in phase 1 and phase 2.
* Amplify holds the cmfb sampling caps off the outputs, so one phase serves there. The
* operating point puts the output common mode at the trim gate voltage (0.45 to 0.56 V),
* not at vcmo plus the small offset it has in use. That moves each margin by 4 degrees and
* the gain by 2 dB at most.
foreach config 0 1 2
  if $config = 0
    alter vamp dc = 0
    alter vorst dc = $supply
    alter vtrk dc = 0
  else
    alter vamp dc = $supply
    alter vorst dc = 0
    alter vtrk dc = $supply
  end
  if $config = 1
    alter vphi1 dc = 0
    alter vphi2 dc = $supply
  else
    alter vphi1 dc = $supply
    alter vphi2 dc = 0
  end

  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter v.xota.vprobep acmag = 1
  alter v.xota.vproben acmag = 1
  alter v.xota.vproben acphase = 180
  ac dec 20 10 10g
  set dmvolt = "$curplot"
  let tv = -(v(xota.corep)-v(xota.coren))/(v(outp)-v(outn))
  alter v.xota.vproben acphase = 0
  ac dec 20 10 10g
  set cmvolt = "$curplot"
  let tv = -(v(xota.corep)+v(xota.coren))/(v(outp)+v(outn))

  alter v.xota.vprobep acmag = 0
  alter v.xota.vproben acmag = 0
  alter iinjp acmag = 1
  alter iinjn acmag = 1
  alter iinjn acphase = 180
  ac dec 20 10 10g
  set dmcurrent = "$curplot"
  let load = (i(v.xota.vprobep)-i(v.xota.vproben))/2
  let ti = -load/(1+load)
  alter iinjn acphase = 0
  ac dec 20 10 10g
  let load = (i(v.xota.vprobep)+i(v.xota.vproben))/2
  let ti = -load/(1+load)
  alter iinjp acmag = 0
  alter iinjn acmag = 0

  let dm = ({$dmvolt}.tv*{$dmcurrent}.ti-1)/({$dmvolt}.tv+{$dmcurrent}.ti+2)
  let cm = ({$cmvolt}.tv*ti-1)/({$cmvolt}.tv+ti+2)
  foreach loop dm cm
    let magnitude = db($loop)
    let margin = 180+180/pi*cph($loop)
    meas ac ugb_{$loop}_$config when magnitude=0 fall=1 from=10k
    meas ac pm_{$loop}_$config find margin when magnitude=0 fall=1 from=10k
  end
  let magnitude = db(dm)
  meas ac gain_$config find magnitude at=10
  set plot_$config = "$curplot"
end

* results, the lower margin of the two reset phases
let dm_pm_amp_deg = {$plot_0}.pm_dm_0
let cm_pm_amp_deg = {$plot_0}.pm_cm_0
let first = {$plot_1}.pm_dm_1
let second = {$plot_2}.pm_dm_2
let dm_pm_rst_deg = (first+second-abs(first-second))/2
let first = {$plot_1}.pm_cm_1
let second = {$plot_2}.pm_cm_2
let cm_pm_rst_deg = (first+second-abs(first-second))/2
let dm_pm_deg = (dm_pm_amp_deg+dm_pm_rst_deg-abs(dm_pm_amp_deg-dm_pm_rst_deg))/2
let cm_pm_deg = (cm_pm_amp_deg+cm_pm_rst_deg-abs(cm_pm_amp_deg-cm_pm_rst_deg))/2
let dm_ugb_mhz = {$plot_0}.ugb_dm_0/1e6

* In reset the output drives its own gate, so the low-frequency loop gain is the dc gain.
let dc_gain_db = {$plot_1}.gain_1

echo dm_pm_deg = $&dm_pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo dm_pm_amp_deg = $&dm_pm_amp_deg
echo dm_pm_rst_deg = $&dm_pm_rst_deg
echo cm_pm_amp_deg = $&cm_pm_amp_deg
echo cm_pm_rst_deg = $&cm_pm_rst_deg
echo dm_ugb_mhz = $&dm_ugb_mhz
echo dc_gain_db = $&dc_gain_db
.endc

.end
