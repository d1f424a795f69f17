sigstep analog supply power over two normal conversions once the bias has started

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture.spice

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
tran 0.5n 8.6u 0 2n uic
* Conversions 6 and 7 after reset, the first two after calibration. The 2 uA reference takes
* about 3.5 us to charge the tail gates from a cold start, so earlier conversions read low.
meas tran analog_a avg vdda_src#branch from=6.57u to=8.57u
meas tran analog_d avg vddd_src#branch from=6.57u to=8.57u
meas tran refp avg vrefp_src#branch from=6.57u to=8.57u
meas tran refcm avg vcm_src#branch from=6.57u to=8.57u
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
