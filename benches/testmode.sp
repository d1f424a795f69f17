sigstep production test: delta and mapped code read out, then a forced code

.param force_code=13

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture_testmode.spice

* input held at mid-scale
vinp_src vinp_s 0 0.25
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.25
rinn vinn_s vinn 50

.option klu

* The run stops 80 ns after cycle 7 of the first conversion after the pair, where CODE
* takes FORCE, so that the forced code and CAL can both be read.
.control
set wr_singlescale
set wr_vecnames
option noinit
save v(clk) v(test) v(xadc.s2_trk) v(cal_busy) v(dvalid) v(cal_range) v(force_en)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(cal3) v(cal2) v(cal1) v(cal0)
+ v(xadc.code3) v(xadc.code2) v(xadc.code1) v(xadc.code0)
tran 0.5n 7.05u 0 2n uic
let s2_trk = v(xadc.s2_trk)
let code3 = v(xadc.code3)
let code2 = v(xadc.code2)
let code1 = v(xadc.code1)
let code0 = v(xadc.code0)
wrdata testmode.txt v(clk) v(test) s2_trk v(cal_busy) v(dvalid) v(cal_range) v(force_en)
+ v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(cal3) v(cal2) v(cal1) v(cal0) code3 code2 code1 code0
.endc
.end
