sigstep controller gate-level supply power over one conversion

* the routed controller with its wiring capacitance (make gl)
.include $ROOT/build/rtl/sigstep_ctrl_gl.spice

* the controller alone on vddd, its loads on vload
vddd vddd 0 {vdd}
vssd vssd 0 0
vload vload 0 {vdd}

* 20 MHz clock, rising at 20 ns + n 50 ns. Every input is driven through 50 ohm, about
* the output resistance of the gate that would drive it.
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
rclk clk_source clk 50

* reset released at 60 ns, so cycle 0 of the first conversion starts at 170 ns
vrst rst_source 0 pwl(0 0 60n 0 60.1n {vdd})
rrst rst_source rst_n 50

* Comparator pattern of one conversion: D1 = 100110, stage-2 decisions 011010, so D = 618.
* Each decision moves 2 ns after the falling clock edge that starts its evaluation.
vcmp1 cmp1_source 0 pwl(0 0 297n 0 297.1n {vdd} 347n {vdd} 347.1n 0 447n 0 447.1n {vdd}
+ 547n {vdd} 547.1n 0)
rcmp1 cmp1_source cmp1 50
vcmp2 cmp2_source 0 pwl(0 0 797n 0 797.1n {vdd} 897n {vdd} 897.1n 0 947n 0 947.1n {vdd}
+ 997n {vdd} 997.1n 0)
rcmp2 cmp2_source cmp2 50

xctrl clk rst_n vssd vssd vssd vssd vssd vssd vssd vssd cmp1 cmp2
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ cal3 cal2 cal1 cal0 cal_busy cal_range
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi6 s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0 s2_lo6 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 vddd vssd sigstep_ctrl_gl

* next-stage load of every output, about the inv_1 and nor4_1 inputs of one switch driver
xload_dout9 dout9 vssd vssd vload vload dout9_b sky130_fd_sc_hd__inv_2
xload_dout8 dout8 vssd vssd vload vload dout8_b sky130_fd_sc_hd__inv_2
xload_dout7 dout7 vssd vssd vload vload dout7_b sky130_fd_sc_hd__inv_2
xload_dout6 dout6 vssd vssd vload vload dout6_b sky130_fd_sc_hd__inv_2
xload_dout5 dout5 vssd vssd vload vload dout5_b sky130_fd_sc_hd__inv_2
xload_dout4 dout4 vssd vssd vload vload dout4_b sky130_fd_sc_hd__inv_2
xload_dout3 dout3 vssd vssd vload vload dout3_b sky130_fd_sc_hd__inv_2
xload_dout2 dout2 vssd vssd vload vload dout2_b sky130_fd_sc_hd__inv_2
xload_dout1 dout1 vssd vssd vload vload dout1_b sky130_fd_sc_hd__inv_2
xload_dout0 dout0 vssd vssd vload vload dout0_b sky130_fd_sc_hd__inv_2
xload_dvalid dvalid vssd vssd vload vload dvalid_b sky130_fd_sc_hd__inv_2
xload_cal3 cal3 vssd vssd vload vload cal3_b sky130_fd_sc_hd__inv_2
xload_cal2 cal2 vssd vssd vload vload cal2_b sky130_fd_sc_hd__inv_2
xload_cal1 cal1 vssd vssd vload vload cal1_b sky130_fd_sc_hd__inv_2
xload_cal0 cal0 vssd vssd vload vload cal0_b sky130_fd_sc_hd__inv_2
xload_cal_busy cal_busy vssd vssd vload vload cal_busy_b sky130_fd_sc_hd__inv_2
xload_cal_range cal_range vssd vssd vload vload cal_range_b sky130_fd_sc_hd__inv_2
xload_s1_smp s1_smp vssd vssd vload vload s1_smp_b sky130_fd_sc_hd__inv_2
xload_s1_rst s1_rst vssd vssd vload vload s1_rst_b sky130_fd_sc_hd__inv_2
xload_s1_hi6 s1_hi6 vssd vssd vload vload s1_hi6_b sky130_fd_sc_hd__inv_2
xload_s1_hi5 s1_hi5 vssd vssd vload vload s1_hi5_b sky130_fd_sc_hd__inv_2
xload_s1_hi4 s1_hi4 vssd vssd vload vload s1_hi4_b sky130_fd_sc_hd__inv_2
xload_s1_hi3 s1_hi3 vssd vssd vload vload s1_hi3_b sky130_fd_sc_hd__inv_2
xload_s1_hi2 s1_hi2 vssd vssd vload vload s1_hi2_b sky130_fd_sc_hd__inv_2
xload_s1_hi1 s1_hi1 vssd vssd vload vload s1_hi1_b sky130_fd_sc_hd__inv_2
xload_s1_hi0 s1_hi0 vssd vssd vload vload s1_hi0_b sky130_fd_sc_hd__inv_2
xload_s1_lo6 s1_lo6 vssd vssd vload vload s1_lo6_b sky130_fd_sc_hd__inv_2
xload_s1_lo5 s1_lo5 vssd vssd vload vload s1_lo5_b sky130_fd_sc_hd__inv_2
xload_s1_lo4 s1_lo4 vssd vssd vload vload s1_lo4_b sky130_fd_sc_hd__inv_2
xload_s1_lo3 s1_lo3 vssd vssd vload vload s1_lo3_b sky130_fd_sc_hd__inv_2
xload_s1_lo2 s1_lo2 vssd vssd vload vload s1_lo2_b sky130_fd_sc_hd__inv_2
xload_s1_lo1 s1_lo1 vssd vssd vload vload s1_lo1_b sky130_fd_sc_hd__inv_2
xload_s1_lo0 s1_lo0 vssd vssd vload vload s1_lo0_b sky130_fd_sc_hd__inv_2
xload_cmp1_en cmp1_en vssd vssd vload vload cmp1_en_b sky130_fd_sc_hd__inv_2
xload_cmp2_en cmp2_en vssd vssd vload vload cmp2_en_b sky130_fd_sc_hd__inv_2
xload_amp amp vssd vssd vload vload amp_b sky130_fd_sc_hd__inv_2
xload_orst orst vssd vssd vload vload orst_b sky130_fd_sc_hd__inv_2
xload_s2_trk s2_trk vssd vssd vload vload s2_trk_b sky130_fd_sc_hd__inv_2
xload_s2_hi6 s2_hi6 vssd vssd vload vload s2_hi6_b sky130_fd_sc_hd__inv_2
xload_s2_hi5 s2_hi5 vssd vssd vload vload s2_hi5_b sky130_fd_sc_hd__inv_2
xload_s2_hi4 s2_hi4 vssd vssd vload vload s2_hi4_b sky130_fd_sc_hd__inv_2
xload_s2_hi3 s2_hi3 vssd vssd vload vload s2_hi3_b sky130_fd_sc_hd__inv_2
xload_s2_hi2 s2_hi2 vssd vssd vload vload s2_hi2_b sky130_fd_sc_hd__inv_2
xload_s2_hi1 s2_hi1 vssd vssd vload vload s2_hi1_b sky130_fd_sc_hd__inv_2
xload_s2_hi0 s2_hi0 vssd vssd vload vload s2_hi0_b sky130_fd_sc_hd__inv_2
xload_s2_lo6 s2_lo6 vssd vssd vload vload s2_lo6_b sky130_fd_sc_hd__inv_2
xload_s2_lo5 s2_lo5 vssd vssd vload vload s2_lo5_b sky130_fd_sc_hd__inv_2
xload_s2_lo4 s2_lo4 vssd vssd vload vload s2_lo4_b sky130_fd_sc_hd__inv_2
xload_s2_lo3 s2_lo3 vssd vssd vload vload s2_lo3_b sky130_fd_sc_hd__inv_2
xload_s2_lo2 s2_lo2 vssd vssd vload vload s2_lo2_b sky130_fd_sc_hd__inv_2
xload_s2_lo1 s2_lo1 vssd vssd vload vload s2_lo1_b sky130_fd_sc_hd__inv_2
xload_s2_lo0 s2_lo0 vssd vssd vload vload s2_lo0_b sky130_fd_sc_hd__inv_2
xload_code3 code3 vssd vssd vload vload code3_b sky130_fd_sc_hd__inv_2
xload_code2 code2 vssd vssd vload vload code2_b sky130_fd_sc_hd__inv_2
xload_code1 code1 vssd vssd vload vload code1_b sky130_fd_sc_hd__inv_2
xload_code0 code0 vssd vssd vload vload code0_b sky130_fd_sc_hd__inv_2

* code read back as a check of the netlist
bdout dout 0 v = 512*(v(dout9) > {vdd/2}) + 256*(v(dout8) > {vdd/2}) + 128*(v(dout7) > {vdd/2})
+ + 64*(v(dout6) > {vdd/2}) + 32*(v(dout5) > {vdd/2}) + 16*(v(dout4) > {vdd/2}) + 8*(v(dout3) > {vdd/2})
+ + 4*(v(dout2) > {vdd/2}) + 2*(v(dout1) > {vdd/2}) + (v(dout0) > {vdd/2})

* clock charge, counted at vddd
* The charge that the source pushes into CLK while it rises and stays high is taken, times
* vdd, because a clock driver draws exactly that from its supply. The source's own power
* reads only a fraction of it, because its 100 ps ramps through 50 ohm charge the pin almost
* without loss and take the energy back as CLK falls. The current is integrated signed over
* the whole window, so the trapezoidal ringing of the 50 ohm node cancels.
vwindow clock_window 0 pulse(0 1 19.95n 10p 10p 24.98n 50n)
bclock clock_current 0 v = -i(vclk)*v(clock_window)

* KLU is about three times faster than the default solver on this netlist
.option klu
.save i(vddd) v(clock_current) v(dout)
.tran 10n 1.2u 0 10n
.meas tran supply_avg avg i(vddd) from=170n to=1170n
.meas tran clock_avg avg v(clock_current) from=170n to=1170n
.meas tran logic_uw param='-supply_avg*vdd*1e6'
.meas tran clock_uw param='clock_avg*vdd*1e6'
.meas tran dout_code find v(dout) at=1160n
.end
