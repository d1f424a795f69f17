sigstep converter: power-up from discharged capacitors, calibration, dc inputs beside stage-1 decisions
.param inputs=4
.csparam inputs_count={inputs}

.include $ROOT/spice/sigstep.spice
.include $ROOT/benches/fixture.spice

* the controller as built, with its four warm-up conversions after reset
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sigstep_ctrl.vvp"] delay=300p

* differential inputs around 0.25 V, one per conversion after calibration
* codes 163, 413, 643, 861 (and 77, 323, 525, 963 with inputs=8), three counts beside a stage-1 decision
* overrange=1 puts an input 8 codes past each end of full scale before an in-range one at the far end
* (-8, 985, 1031, 105), then before one at the near end (-8, 105, 1031, 985 with inputs=8)
.param overrange=0
.param q=0.9473m t0=6.2u
.param c1={overrange ? -8 : 163} c2={overrange ? 985 : 413} c3={overrange ? 1031 : 643} c4={overrange ? 105 : 861}
.param c5={overrange ? -8 : 77} c6={overrange ? 105 : 323} c7={overrange ? 1031 : 525} c8={overrange ? 985 : 963}
.func vd(code) {(code - 512)*q}
vinp_src vinp_s 0 pwl(0 0.25 {t0} 0.25
+ {t0+1n} {0.25+vd(c1)/2} {t0+1u} {0.25+vd(c1)/2} {t0+1u+1n} {0.25+vd(c2)/2}
+ {t0+2u} {0.25+vd(c2)/2} {t0+2u+1n} {0.25+vd(c3)/2} {t0+3u} {0.25+vd(c3)/2}
+ {t0+3u+1n} {0.25+vd(c4)/2} {t0+4u} {0.25+vd(c4)/2} {t0+4u+1n} {0.25+vd(c5)/2}
+ {t0+5u} {0.25+vd(c5)/2} {t0+5u+1n} {0.25+vd(c6)/2} {t0+6u} {0.25+vd(c6)/2}
+ {t0+6u+1n} {0.25+vd(c7)/2} {t0+7u} {0.25+vd(c7)/2} {t0+7u+1n} {0.25+vd(c8)/2})
vinn_src vinn_s 0 pwl(0 0.25 {t0} 0.25
+ {t0+1n} {0.25-vd(c1)/2} {t0+1u} {0.25-vd(c1)/2} {t0+1u+1n} {0.25-vd(c2)/2}
+ {t0+2u} {0.25-vd(c2)/2} {t0+2u+1n} {0.25-vd(c3)/2} {t0+3u} {0.25-vd(c3)/2}
+ {t0+3u+1n} {0.25-vd(c4)/2} {t0+4u} {0.25-vd(c4)/2} {t0+4u+1n} {0.25-vd(c5)/2}
+ {t0+5u} {0.25-vd(c5)/2} {t0+5u+1n} {0.25-vd(c6)/2} {t0+6u} {0.25-vd(c6)/2}
+ {t0+6u+1n} {0.25-vd(c7)/2} {t0+7u} {0.25-vd(c7)/2} {t0+7u+1n} {0.25-vd(c8)/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* stage-1 dac reference for the code slope: samples +-0.2 V, then steps the 32-unit cap
vrs_src rsmp_s 0 pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0)
xrsmp rsmp_s vssd vssd vddd vddd rsmp sky130_fd_sc_hd__buf_2
xrsmpb rsmp_s vssd vssd vddd vddd rsmpb sky130_fd_sc_hd__inv_2
vrh_src rhi_s 0 pwl(0 0 900n 0 900.2n {vdd})
xrdrv rhi_s vssd rm5 rh5 rl5 vddd vssd swdrv
vrip rip_s 0 pwl(0 0.35 500n 0.35 501n 0.15)
vrin rin_s 0 pwl(0 0.15 500n 0.15 501n 0.35)
rrip rip_s rip 50
rrin rin_s rin 50
xref rip rin rtp rtn vrefp vcm vrefn rsmp rsmpb vssd
+ vddd rm5 vddd vddd vddd vddd vddd vssd rh5 vssd vssd vssd vssd vssd vssd rl5 vssd vssd vssd vssd vssd
+ vdda vssa cdac1
xrcmp rtp rtn vssd rcmpp rcmpn vdda vssa comparator

* klu: about twice as fast as sparse on this deck, and no .noise runs here
.option klu

.control
set wr_singlescale
set wr_vecnames
option noinit
save v(dvalid) v(cal_busy) v(xadc.s1_smp) v(vinp) v(vinn) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(rtp) v(rtn)
let stop = 6.6u + inputs_count * 1u
tran 0.5n $&stop 0 2n uic
let reference_top = v(rtp) - v(rtn)
meas tran sampled_hi find reference_top at=480n
meas tran sampled_lo find reference_top at=880n
meas tran stepped find reference_top at=1000n
* codes per volt: 256 codes for the 32-unit step, times the sampling gain
let sampling_gain = (sampled_hi - sampled_lo) / 0.4
let dac_slope = sampling_gain * 256 / (stepped - sampled_lo)
echo "dac_slope = $&dac_slope"
echo "sampling_gain = $&sampling_gain"
let vin = v(vinp) - v(vinn)
let s1_smp = v(xadc.s1_smp)
wrdata converter.txt v(dvalid) v(cal_busy) s1_smp vin v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
