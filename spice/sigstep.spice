* sigstep: analog core and controller
.include $ROOT/spice/sigstep_core.spice
.include $ROOT/spice/sigstep_ctrl_cosim.spice

.subckt sigstep vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ cal_req test force_en force3 force2 force1 force0 cal_avg
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range
xcore vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi6 s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0 s2_lo6 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 cmp1 cmp2 sigstep_core
xctrl clk rst_n cal_req test force_en force3 force2 force1 force0 cal_avg cmp1 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi6 s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0 s2_lo6 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 vddd vssd sigstep_ctrl_cosim
.ends sigstep
