sigstep calibration: measurement, mapped code, residual gain ratio from node voltages

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture.spice

* input held at mid-scale
vinp_src vinp_s 0 0.25
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.25
rinn vinn_s vinn 50

* klu: about twice as fast as sparse on this deck, and no .noise runs here
.option klu

.control
set wr_singlescale
set wr_vecnames
option noinit
save v(clk) v(xadc.s2_trk) v(xadc.cmp2) v(cal_busy) v(cal3) v(cal2) v(cal1) v(cal0) v(xadc.xcore.tp2) v(xadc.xcore.tn2)
tran 0.5n 7.6u 0 2n uic
let top2 = v(xadc.xcore.tp2) - v(xadc.xcore.tn2)
let s2_trk = v(xadc.s2_trk)
let cmp2 = v(xadc.cmp2)
wrdata calibration.txt v(clk) s2_trk cmp2 v(cal_busy) v(cal3) v(cal2) v(cal1) v(cal0) top2
.endc
.end
