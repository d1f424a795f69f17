* bench surroundings of the whole converter: supplies ramping from zero, references, bias, clock, reset

* supplies
vdda_src vdda_s 0 pwl(0 0 200n {vdd})
rdda vdda_s vdda 0.5
vddd_src vddd_s 0 pwl(0 0 200n {vdd})
rddd vddd_s vddd 0.5
vssa vssa 0 0
vssd vssd 0 0

* references through 50 ohm with 100 pF at the pin
vrefp_src vrefp_s 0 pwl(0 0 200n 0.5)
rrefp vrefp_s vrefp 50
crefp vrefp 0 100p
vcm_src vcm_s 0 pwl(0 0 200n 0.25)
rcm vcm_s vcm 50
ccm vcm 0 100p
vrefn_src vrefn_s 0 0
rrefn vrefn_s vrefn 50
crefn vrefn 0 100p
ibias vdda ibias 2u

* clock and reset
vclk clk_s 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 460n 0 460.2n {vdd})
rrst rst_s rst_n 50

* converter, in normal mode
xadc vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ vssd vssd vssd vssd vssd vssd vssd vssd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range sigstep
