stage-2 weights: each bit's step at code 0, then the 8 q step at every calibration code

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

* Weights first: track to 70 ns, then bits 5 to 0 and the quarter-q bit leave vcm for the
* references 20 ns apart from 95 ns, and all return by 292 ns. From 300 ns one code a 150 ns slot, in
* which only bit 5 steps, as in the calstep bench.
vtrack track 0 pwl(0 0 4n 0 4.2n {vdd} 70n {vdd} 70.2n 0 304n 0 304.2n {vdd} 370n {vdd} 370.2n 0
+ 454n 0 454.2n {vdd} 520n {vdd} 520.2n 0 604n 0 604.2n {vdd} 670n {vdd} 670.2n 0
+ 754n 0 754.2n {vdd} 820n {vdd} 820.2n 0 904n 0 904.2n {vdd} 970n {vdd} 970.2n 0
+ 1054n 0 1054.2n {vdd} 1120n {vdd} 1120.2n 0 1204n 0 1204.2n {vdd} 1270n {vdd} 1270.2n 0
+ 1354n 0 1354.2n {vdd} 1420n {vdd} 1420.2n 0 1504n 0 1504.2n {vdd} 1570n {vdd} 1570.2n 0
+ 1654n 0 1654.2n {vdd} 1720n {vdd} 1720.2n 0 1804n 0 1804.2n {vdd} 1870n {vdd} 1870.2n 0
+ 1954n 0 1954.2n {vdd} 2020n {vdd} 2020.2n 0 2104n 0 2104.2n {vdd} 2170n {vdd} 2170.2n 0
+ 2254n 0 2254.2n {vdd} 2320n {vdd} 2320.2n 0 2404n 0 2404.2n {vdd} 2470n {vdd} 2470.2n 0
+ 2554n 0 2554.2n {vdd} 2620n {vdd} 2620.2n 0)
vm5a m5n m5b pwl(0 0 95n 0 95.2n {vdd} 290n {vdd} 290.2n 0)
vm5b m5b 0 pulse(0 {vdd} 395n 0.2n 0.2n 56.6n 150n)
vh5a h5n h5b pwl(0 {vdd} 97n {vdd} 97.2n 0 288n 0 288.2n {vdd})
vh5b h5b 0 pulse(0 {-vdd} 397n 0.2n 0.2n 52.6n 150n)
vm4n m4n 0 pwl(0 0 115n 0 115.2n {vdd} 290n {vdd} 290.2n 0)
vh4n h4n 0 pwl(0 {vdd} 117n {vdd} 117.2n 0 288n 0 288.2n {vdd})
vm3n m3n 0 pwl(0 0 135n 0 135.2n {vdd} 290n {vdd} 290.2n 0)
vh3n h3n 0 pwl(0 {vdd} 137n {vdd} 137.2n 0 288n 0 288.2n {vdd})
vm2n m2n 0 pwl(0 0 155n 0 155.2n {vdd} 290n {vdd} 290.2n 0)
vh2n h2n 0 pwl(0 {vdd} 157n {vdd} 157.2n 0 288n 0 288.2n {vdd})
vm1n m1n 0 pwl(0 0 175n 0 175.2n {vdd} 290n {vdd} 290.2n 0)
vh1n h1n 0 pwl(0 {vdd} 177n {vdd} 177.2n 0 288n 0 288.2n {vdd})
vm0n m0n 0 pwl(0 0 195n 0 195.2n {vdd} 290n {vdd} 290.2n 0)
vh0n h0n 0 pwl(0 {vdd} 197n {vdd} 197.2n 0 288n 0 288.2n {vdd})
vmqn mqn 0 pwl(0 0 215n 0 215.2n {vdd} 290n {vdd} 290.2n 0)
vhqn hqn 0 pwl(0 {vdd} 217n {vdd} 217.2n 0 288n 0 288.2n {vdd})
vcode0 code0 0 pulse(0 {vdd} 460n 0.2n 0.2n 149.6n 300n)
vcode1 code1 0 pulse(0 {vdd} 610n 0.2n 0.2n 299.6n 600n)
vcode2 code2 0 pulse(0 {vdd} 910n 0.2n 0.2n 599.6n 1200n)
vcode3 code3 0 pulse(0 {vdd} 1510n 0.2n 0.2n 1199.6n 2400n)
vlow low 0 0
vhigh high 0 {vdd}

* gate drivers
xtrk track vssa vssa vdda vdda trk sky130_fd_sc_hd__buf_2
xtrkb track vssa vssa vdda vdda trkb sky130_fd_sc_hd__inv_2
xm5 m5n vssa vssa vdda vdda m5 sky130_fd_sc_hd__inv_2
xh5 h5n vssa vssa vdda vdda h5 sky130_fd_sc_hd__inv_2
xm4 m4n vssa vssa vdda vdda m4 sky130_fd_sc_hd__inv_2
xh4 h4n vssa vssa vdda vdda h4 sky130_fd_sc_hd__inv_2
xm3 m3n vssa vssa vdda vdda m3 sky130_fd_sc_hd__inv_2
xh3 h3n vssa vssa vdda vdda h3 sky130_fd_sc_hd__inv_2
xm2 m2n vssa vssa vdda vdda m2 sky130_fd_sc_hd__inv_2
xh2 h2n vssa vssa vdda vdda h2 sky130_fd_sc_hd__inv_2
xm1 m1n vssa vssa vdda vdda m1 sky130_fd_sc_hd__inv_2
xh1 h1n vssa vssa vdda vdda h1 sky130_fd_sc_hd__inv_2
xm0 m0n vssa vssa vdda vdda m0 sky130_fd_sc_hd__inv_2
xh0 h0n vssa vssa vdda vdda h0 sky130_fd_sc_hd__inv_2
xmq mqn vssa vssa vdda vdda mq sky130_fd_sc_hd__inv_2
xhq hqn vssa vssa vdda vdda hq sky130_fd_sc_hd__inv_2
xcal0 code0 vssa vssa vdda vdda cal0 sky130_fd_sc_hd__inv_2
xcal1 code1 vssa vssa vdda vdda cal1 sky130_fd_sc_hd__inv_2
xcal2 code2 vssa vssa vdda vdda cal2 sky130_fd_sc_hd__inv_2
xcal3 code3 vssa vssa vdda vdda cal3 sky130_fd_sc_hd__inv_2
xidle high vssa vssa vdda vdda idle sky130_fd_sc_hd__inv_2
xclk high vssa vssa vdda vdda clk sky130_fd_sc_hd__inv_2

* stage 2 with the comparator in reset as its load
xdac inp inn tp tn vrefp vcm vrefn trk trkb
+ m5 m4 m3 m2 m1 m0 mq h5 h4 h3 h2 h1 h0 hq idle idle idle idle idle idle idle
+ cal3 cal2 cal1 cal0 vdda vssa cdac2
xcmp tp tn clk outp outn vdda vssa comparator

.control
save v(tp) v(tn)
tran 0.1n 2700n 0 1n
let top = v(tp) - v(tn)

* bit steps at code 0, in mV at the top plates: 8, 8, 4, 2, 1, 0.5 and 0.25 q
let bit = 0
while bit < 7
  let before = 94n + 20n * bit
  let after = 112n + 20n * bit
  meas tran held find top at=$&before
  meas tran stepped find top at=$&after
  let weight_mv = (stepped - held) * 1000
  echo weight_mv = $&weight_mv
  let bit = bit + 1
end

* the 8 q step at each code
let code = 0
while code < 16
  let before = 300n + code * 150n + 90n
  let after = 300n + code * 150n + 145n
  meas tran held find top at=$&before
  meas tran stepped find top at=$&after
  let code_step_mv = (stepped - held) * 1000
  echo code_step_mv = $&code_step_mv
  let code = code + 1
end
.endc

.end
