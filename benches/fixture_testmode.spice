* bench surroundings of the whole converter in production test: supplies ramping from zero, references, bias, clock, reset, test pins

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

* TEST is held through the fourth warm-up conversion, where the controller samples it for
* the measurement pair. It falls inside the pair, because held past cycle 17 of the second
* measurement cycle it would start another pair at the next boundary.
vtest test_s 0 pwl(0 0 300n 0 300.2n {vdd} 5.2u {vdd} 5.2002u 0)
rtest test_s test 50

* forced code, enabled in the second measurement cycle before cycle 17, where the controller
* starts to sample it for the next conversion
vforce_en force_en_s 0 pwl(0 0 6.2u 0 6.2002u {vdd})
rforce_en force_en_s force_en 50
vforce3 force3_s 0 pwl(0 0 300n 0 300.2n {force_code >= 8 ? vdd : 0})
rforce3 force3_s force3 50
vforce2 force2_s 0 pwl(0 0 300n 0 300.2n {floor(force_code / 4) % 2 ? vdd : 0})
rforce2 force2_s force2 50
vforce1 force1_s 0 pwl(0 0 300n 0 300.2n {floor(force_code / 2) % 2 ? vdd : 0})
rforce1 force1_s force1 50
vforce0 force0_s 0 pwl(0 0 300n 0 300.2n {force_code % 2 ? vdd : 0})
rforce0 force0_s force0 50

* converter, calibration requested only by reset
xadc vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ vssd test force_en force3 force2 force1 force0 vssd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range sigstep
