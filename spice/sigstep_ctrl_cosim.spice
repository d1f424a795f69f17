* sigstep controller, RTL run by Icarus through d_cosim
.subckt sigstep_ctrl_cosim clk rst_n cal_req test force_en force3 force2 force1 force0 cal_avg cmp1 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi6 s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0
+ s2_lo6 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 vddd vssd
* vddd and vssd are unused and only match the pins of sigstep_ctrl_gl, because d_cosim draws no supply current.
* Icarus sees no falling edge on RST_N at time 0, so reset takes hold at the first rising CLK edge
* with RST_N low and the outputs read 0 until then.

* inputs
ain [ clk rst_n cal_req test force_en force3 force2 force1 force0 cal_avg cmp1 cmp2 ]
+ [ d_clk d_rst_n d_cal_req d_test d_force_en d_force3 d_force2 d_force1 d_force0 d_cal_avg d_cmp1 d_cmp2 ]
+ ctrl_in
* One threshold, because a level between two would reach Icarus as x, and 0-x-1 on CLK is two rising edges.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller, ports in declaration order with buses MSB first
actrl [ d_clk d_rst_n d_cal_req d_test d_force_en d_force3 d_force2 d_force1 d_force0 d_cal_avg d_cmp1 d_cmp2 ]
+ [ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_cal3 d_cal2 d_cal1 d_cal0 d_cal_busy d_cal_range
+ d_s1_smp d_s1_rst d_s1_hi6 d_s1_hi5 d_s1_hi4 d_s1_hi3 d_s1_hi2 d_s1_hi1 d_s1_hi0
+ d_s1_lo6 d_s1_lo5 d_s1_lo4 d_s1_lo3 d_s1_lo2 d_s1_lo1 d_s1_lo0
+ d_cmp1_en d_cmp2_en d_amp d_orst d_s2_trk
+ d_s2_hi6 d_s2_hi5 d_s2_hi4 d_s2_hi3 d_s2_hi2 d_s2_hi1 d_s2_hi0
+ d_s2_lo6 d_s2_lo5 d_s2_lo4 d_s2_lo3 d_s2_lo2 d_s2_lo1 d_s2_lo0
+ d_code3 d_code2 d_code1 d_code0 ] ctrl_sim
* The d_cosim model ctrl_sim is defined by each deck, because the decks that start from an
* operating point run a build with no warm-up conversions (make rtl builds both). Its delay of
* 300 ps is near the clock-to-output time of a sky130_fd_sc_hd flop.

* outputs
aout [ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid
+ d_cal3 d_cal2 d_cal1 d_cal0 d_cal_busy d_cal_range
+ d_s1_smp d_s1_rst d_s1_hi6 d_s1_hi5 d_s1_hi4 d_s1_hi3 d_s1_hi2 d_s1_hi1 d_s1_hi0
+ d_s1_lo6 d_s1_lo5 d_s1_lo4 d_s1_lo3 d_s1_lo2 d_s1_lo1 d_s1_lo0
+ d_cmp1_en d_cmp2_en d_amp d_orst d_s2_trk
+ d_s2_hi6 d_s2_hi5 d_s2_hi4 d_s2_hi3 d_s2_hi2 d_s2_hi1 d_s2_hi0
+ d_s2_lo6 d_s2_lo5 d_s2_lo4 d_s2_lo3 d_s2_lo2 d_s2_lo1 d_s2_lo0
+ d_code3 d_code2 d_code1 d_code0 ]
+ [ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi6 s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0
+ s2_lo6 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 ] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sigstep_ctrl_cosim
