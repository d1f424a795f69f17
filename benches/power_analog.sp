sigstep analog supply power over the first two normal conversions after calibration

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture_settled.spice

* The bench starts from its operating point, so the controller is built without the four
* warm-up conversions that a cold start needs. The converter bench covers the cold start.
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sigstep_ctrl_settled.vvp"] delay=300p

* converter in normal mode, calibrating after reset
xadc vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ vssd vssd vssd vssd vssd vssd vssd vssd
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range sigstep

* input a quarter of full scale above mid-scale
vinp_src vinp_s 0 0.3125
rinp vinp_s vinp 50
vinn_src vinn_s 0 0.1875
rinn vinn_s vinn 50

.csparam supply={vdd}
* klu: about twice as fast as sparse on this deck, and no .noise runs here
.option klu

.control
option noinit
save vdda_src#branch vddd_src#branch vrefp_src#branch vcm_src#branch vrefn_src#branch
tran 0.5n 4.25u 0 2n
* the two conversions after the measurement pair, which starts at the first boundary (220 ns)
meas tran analog_a avg vdda_src#branch from=2.22u to=4.22u
meas tran analog_d avg vddd_src#branch from=2.22u to=4.22u
meas tran refp avg vrefp_src#branch from=2.22u to=4.22u
meas tran refcm avg vcm_src#branch from=2.22u to=4.22u
let analog_uw = -(analog_a + analog_d) * supply * 1e6
let vdda_uw = -analog_a * supply * 1e6
let vddd_uw = -analog_d * supply * 1e6
let ref_uw = -(refp * 0.5 + refcm * 0.25) * 1e6
echo "analog_uw = $&analog_uw"
echo "vdda_uw = $&vdda_uw"
echo "drivers_uw = $&vddd_uw"
echo "ref_uw = $&ref_uw"
.endc
.end
