* calibration bench body: mid-scale input, the converter calibrating after reset, and the
* node voltages that the post script reads. The including deck sets pairs and ctrl_sim.

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture_settled.spice

.csparam stop={1.1e-6 + 2e-6 * pairs}
vcal_avg cal_avg 0 {pairs > 1 ? vdd : 0}

* input held at mid-scale
vinp_src vinp_s 0 0.25
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.25
rinn vinn_s vinn 50

* converter in normal mode, calibrating after reset, averaging when cal_avg is high
xadc vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ vssd vssd vssd vssd vssd vssd vssd cal_avg
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range sigstep

* klu: about twice as fast as sparse on this deck, and no .noise runs here. The default
* reltol of 1e-3 leaves half a millivolt on the held plates, which moved the delta by a whole
* count at ff, 1.62 V, 110 C, so the deck runs at 1e-4.
.option klu reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option noinit
save v(clk) v(xadc.s2_trk) v(xadc.cmp2) v(cal_busy) v(cal3) v(cal2) v(cal1) v(cal0) v(xadc.xcore.tp2) v(xadc.xcore.tn2)
tran 0.5n $&stop 0 2n
let top2 = v(xadc.xcore.tp2) - v(xadc.xcore.tn2)
let s2_trk = v(xadc.s2_trk)
let cmp2 = v(xadc.cmp2)
wrdata calibration.txt v(clk) s2_trk cmp2 v(cal_busy) v(cal3) v(cal2) v(cal1) v(cal0) top2
.endc
