sigstep production test: delta and mapped code read out, then a forced code

.param force_code=13

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture_settled.spice

* The bench starts from its operating point, so the controller is built without the four
* warm-up conversions that a cold start needs. The converter bench covers the cold start.
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sigstep_ctrl_settled.vvp"] delay=300p

* TEST is high when reset is released, so the pair at the first boundary is a test pair. It
* falls inside the pair, because held past cycle 17 of the minus cycle it would start
* another pair at the next boundary.
vtest test_s 0 pwl(0 {vdd} 1500n {vdd} 1500.2n 0)
rtest test_s test 50

* FORCE_EN rises before the two samples ahead of the boundary after the pair, so the forced
* code is applied at cycle 7 of the first conversion, where CAL_BUSY falls
vforce_en force_en_s 0 pwl(0 0 2000n 0 2000.2n {vdd})
rforce_en force_en_s force_en 50
vforce3 force3_s 0 {force_code >= 8 ? vdd : 0}
rforce3 force3_s force3 50
vforce2 force2_s 0 {floor(force_code / 4) % 2 ? vdd : 0}
rforce2 force2_s force2 50
vforce1 force1_s 0 {floor(force_code / 2) % 2 ? vdd : 0}
rforce1 force1_s force1 50
vforce0 force0_s 0 {force_code % 2 ? vdd : 0}
rforce0 force0_s force0 50

* input held at mid-scale
vinp_src vinp_s 0 0.25
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.25
rinn vinn_s vinn 50

* converter, calibration requested by reset, the pair read out in test mode
xadc vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ vssd test force_en force3 force2 force1 force0 vssd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range sigstep

* reltol of 1e-4, as the calibration bench, for the decisions near a level
.option klu reltol=1e-4

* The run stops 80 ns after cycle 7 of the first conversion after the pair, where CODE
* takes FORCE, so that the forced code and CAL can both be read.
.control
set wr_singlescale
set wr_vecnames
option noinit
save v(clk) v(test) v(xadc.s2_trk) v(cal_busy) v(dvalid) v(cal_range) v(force_en)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(cal3) v(cal2) v(cal1) v(cal0)
+ v(xadc.code3) v(xadc.code2) v(xadc.code1) v(xadc.code0)
tran 0.5n 2.7u 0 2n
let s2_trk = v(xadc.s2_trk)
let code3 = v(xadc.code3)
let code2 = v(xadc.code2)
let code1 = v(xadc.code1)
let code0 = v(xadc.code0)
wrdata testmode.txt v(clk) v(test) s2_trk v(cal_busy) v(dvalid) v(cal_range) v(force_en)
+ v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(cal3) v(cal2) v(cal1) v(cal0) code3 code2 code1 code0
.endc
.end
