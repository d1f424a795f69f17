sigstep controller co-simulation smoke test

.include $ROOT/spice/sigstep_ctrl_cosim.spice

vddd vddd 0 {vdd}
vssd vssd 0 0

* clock and reset, through 50 ohm as from a gate
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 160n 0 160.1n {vdd})
rrst rst_source rst_n 50

xctrl clk rst_n 0 0 0 0 0 0 0 cmp1 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 vddd vssd sigstep_ctrl_cosim

* Stand-in comparators, not a product model: an ideal two-step converter in q units
* whose residues follow the switch outputs, at input 100.3 q, ratio 1.15 at code 0
* and 60 units on the stage-2 top plate. C0 off VCM marks a measurement cycle.
.param input_q=100.3 ratio=1.15 units=60
bcode code 0 v = (8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
bres1 res1 0 v = (v(s1_lo6) + v(s1_hi6) > {vdd/2}) ? 16*(v(s1_hi6) - v(s1_lo6))/{vdd} :
+ {input_q} - (256*(v(s1_lo5) - v(s1_hi5)) + 128*(v(s1_lo4) - v(s1_hi4)) + 64*(v(s1_lo3) - v(s1_hi3))
+ + 32*(v(s1_lo2) - v(s1_hi2)) + 16*(v(s1_lo1) - v(s1_hi1)) + 8*(v(s1_lo0) - v(s1_hi0))) / {vdd}
bres2 res2 0 v = {ratio}*({units} - v(code))/{units}*v(res1)
+ - (8*(v(s2_lo5) - v(s2_hi5)) + 8*(v(s2_lo4) - v(s2_hi4)) + 4*(v(s2_lo3) - v(s2_hi3))
+ + 2*(v(s2_lo2) - v(s2_hi2)) + (v(s2_lo1) - v(s2_hi1)) + 0.5*(v(s2_lo0) - v(s2_hi0))) / {vdd}
bcmp1 cmp1 0 v = v(res1) > 0 ? {vdd} : 0
bcmp2 cmp2 0 v = v(res2) > 0 ? {vdd} : 0

* readout
bdout dout 0 v = (512*v(dout9) + 256*v(dout8) + 128*v(dout7) + 64*v(dout6) + 32*v(dout5)
+ + 16*v(dout4) + 8*v(dout3) + 4*v(dout2) + 2*v(dout1) + v(dout0)) / {vdd}
bcal cal 0 v = (8*v(cal3) + 4*v(cal2) + 2*v(cal1) + v(cal0)) / {vdd}

.tran 1n 8.3u
.meas tran dout_first find v(dout) when v(dvalid)={vdd/2} fall=1
.meas tran dout_last find v(dout) when v(dvalid)={vdd/2} fall=last
.meas tran cal_code find v(cal) at=8.25u
.meas tran applied_code find v(code) at=8.25u
.meas tran cal_range find v(cal_range) at=8.25u
.meas tran busy_end when v(cal_busy)={vdd/2} fall=1
.meas tran busy_end_us param='busy_end*1e6'
.end
