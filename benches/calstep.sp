calstep: second-stage gain at each calibration code

* the comparator is the load, and stays schematic where cdac2 is drawn
.include $ROOT/spice/comparator.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* references, 50 ohm into 100 pF at the pins
vrefpsrc refpsrc 0 0.5
rrefp refpsrc vrefp 50
crefp vrefp 0 100p
vcmsrc cmsrc 0 0.25
rcm cmsrc vcm 50
ccm vcm 0 100p
vrefnsrc refnsrc 0 0
rrefn refnsrc vrefn 50
crefn vrefn 0 100p

* fixed input, 2 kohm per side for the residue amplifier's closed-loop output impedance
vinpsrc inpsrc 0 0.51
rinp inpsrc inp 2k
vinnsrc innsrc 0 0.49
rinn innsrc inn 2k

* one code every 150 ns: track from 4 to 70 ns with the code changing at 10 ns,
* then step the first 8 q capacitor from vcm to the references at 97 ns
vtrack track 0 pulse({vdd} 0 70n 0.2n 0.2n 83.6n 150n)
vm5n m5n 0 pulse(0 {vdd} 95n 0.2n 0.2n 56.6n 150n)
vh5n h5n 0 pulse({vdd} 0 97n 0.2n 0.2n 52.6n 150n)
vcode0 code0 0 pulse(0 {vdd} 160n 0.2n 0.2n 149.6n 300n)
vcode1 code1 0 pulse(0 {vdd} 310n 0.2n 0.2n 299.6n 600n)
vcode2 code2 0 pulse(0 {vdd} 610n 0.2n 0.2n 599.6n 1200n)
vcode3 code3 0 pulse(0 {vdd} 1210n 0.2n 0.2n 1199.6n 2400n)
vlow low 0 0
vhigh high 0 {vdd}

* gate drivers
xtrk track vssa vssa vdda vdda trk sky130_fd_sc_hd__buf_2
xtrkb track vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2
xm5 m5n vssa vssa vdda vdda m5 sky130_fd_sc_hd__inv_2
xh5 h5n vssa vssa vdda vdda h5 sky130_fd_sc_hd__inv_2
xcal0 code0 vssa vssa vdda vdda cal0 sky130_fd_sc_hd__inv_2
xcal1 code1 vssa vssa vdda vdda cal1 sky130_fd_sc_hd__inv_2
xcal2 code2 vssa vssa vdda vdda cal2 sky130_fd_sc_hd__inv_2
xcal3 code3 vssa vssa vdda vdda cal3 sky130_fd_sc_hd__inv_2
xmid low vssa vssa vdda vdda atvcm sky130_fd_sc_hd__inv_2
xidle high vssa vssa vdda vdda idle sky130_fd_sc_hd__inv_2
xclk high vssa vssa vdda vdda clk sky130_fd_sc_hd__inv_2

* the other bits rest at vcm, and the comparator stays in reset
xdac inp inn tp tn vrefp vcm vrefn trk trkb
+ m5 atvcm atvcm atvcm atvcm atvcm atvcm h5 idle idle idle idle idle idle idle idle idle idle idle idle idle
+ cal3 cal2 cal1 cal0 vdda vssa cdac2
xcmp tp tn clk outp outn vdda vssa comparator

.tran 0.1n 2400n 0 1n

.control
run
let top = v(tp) - v(tn)
let code = 0
let step = vector(16)
while code < 16
  let before = code * 150n + 90n
  let after = code * 150n + 145n
  meas tran held find top at=$&before
  meas tran stepped find top at=$&after
  let step[code] = stepped - held
  let code = code + 1
end

* code 15 over code 0 is n / (n - 15), so n counts the units that a removed group really takes away
let code = 0
while code < 15
  let pct = (step[code + 1] / step[code] - 1) * 100
  echo step_pct = $&pct
  let code = code + 1
end
let ends = step[15] / step[0]
let units = 15 * ends / (ends - 1)
echo n_units = $&units

* one first-stage lsb is 62.5 mV at the amplifier output and 16 r counts of q
let ratio = 62.5m / (2 * step[0])
let first = step[0] * 1000
let last = step[15] * 1000
echo r_code0 = $&ratio
echo step_code0_mv = $&first
echo step_code15_mv = $&last
.endc

.end
