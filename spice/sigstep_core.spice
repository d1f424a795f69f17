* sigstep analog core: both stages, residue amplifier, bias and switch drivers
.subckt sigstep_core vdda vssa vddd vssd vinp vinn vrefp vcm vrefn ibias clk rst_n
+ s1_smp s1_rst s1_hi6 s1_hi5 s1_hi4 s1_hi3 s1_hi2 s1_hi1 s1_hi0
+ s1_lo6 s1_lo5 s1_lo4 s1_lo3 s1_lo2 s1_lo1 s1_lo0
+ cmp1_en cmp2_en amp orst s2_trk
+ s2_hi6 s2_hi5 s2_hi4 s2_hi3 s2_hi2 s2_hi1 s2_hi0 s2_lo6 s2_lo5 s2_lo4 s2_lo3 s2_lo2 s2_lo1 s2_lo0
+ code3 code2 code1 code0 cmp1 cmp2

* stage 1
xdac1 vinp vinn tp1 tn1 vrefp vcm vrefn smp smpb rst1
+ m16 m15 m14 m13 m12 m11 m10 h16 h15 h14 h13 h12 h11 h10 l16 l15 l14 l13 l12 l11 l10
+ vdda vssa cdac1
xcmp1 tp1 tn1 clk1 cmp1 cmp1b vdda vssa comparator

* residue amplifier
xbias ibias vbp vbpc vbn vbnc vdda vssa bias
xota tp1 tn1 op on ampg ampgb orstg orstgb phi1 phi1b phi2 phi2b pre preb vcm vrefp
+ vbp vbpc vbn vbnc vdda vssa ota

* stage 2
xdac2 op on tp2 tn2 vrefp vcm vrefn trk trkb
+ m26 m25 m24 m23 m22 m21 m20 h26 h25 h24 h23 h22 h21 h20 l26 l25 l24 l23 l22 l21 l20
+ cal3 cal2 cal1 cal0 vdda vssa cdac2
xcmp2 tp2 tn2 clk2 cmp2 cmp2b vdda vssa comparator

* stage-1 bottom plates
xd16 s1_hi6 s1_lo6 m16 h16 l16 vddd vssd swdrv
xd15 s1_hi5 s1_lo5 m15 h15 l15 vddd vssd swdrv
xd14 s1_hi4 s1_lo4 m14 h14 l14 vddd vssd swdrv
xd13 s1_hi3 s1_lo3 m13 h13 l13 vddd vssd swdrv
xd12 s1_hi2 s1_lo2 m12 h12 l12 vddd vssd swdrv
xd11 s1_hi1 s1_lo1 m11 h11 l11 vddd vssd swdrv
xd10 s1_hi0 s1_lo0 m10 h10 l10 vddd vssd swdrv

* stage-2 bottom plates: bits 6 to 1 on the groups of 8, 8, 4, 2, 1 and 0.5 q, bit 0 on the quarter-q unit
xd26 s2_hi6 s2_lo6 m26 h26 l26 vddd vssd swdrv
xd25 s2_hi5 s2_lo5 m25 h25 l25 vddd vssd swdrv
xd24 s2_hi4 s2_lo4 m24 h24 l24 vddd vssd swdrv
xd23 s2_hi3 s2_lo3 m23 h23 l23 vddd vssd swdrv
xd22 s2_hi2 s2_lo2 m22 h22 l22 vddd vssd swdrv
xd21 s2_hi1 s2_lo1 m21 h21 l21 vddd vssd swdrv
xd20 s2_hi0 s2_lo0 m20 h20 l20 vddd vssd swdrv

* sampling, reset and tracking
xsmp s1_smp vssd vssd vddd vddd smp sky130_fd_sc_hd__buf_2
xsmpb s1_smp vssd vssd vddd vddd smpb sky130_fd_sc_hd__inv_2
xrst1 s1_rst vssd vssd vddd vddd rst1 sky130_fd_sc_hd__buf_2
xtrk s2_trk vssd vssd vddd vddd trk sky130_fd_sc_hd__buf_2
xtrkb s2_trk vssd vssd vddd vddd trkb sky130_fd_sc_hd__inv_2

* amplify and reset never overlap
xampn amp vssd vssd vddd vddd ampn sky130_fd_sc_hd__inv_1
xorstn orst vssd vssd vddd vddd orstn sky130_fd_sc_hd__inv_1
xampi ampn orstg vssd vssd vddd vddd ampi sky130_fd_sc_hd__nor2_1
xorsti orstn ampg vssd vssd vddd vddd orsti sky130_fd_sc_hd__nor2_1
xampg ampi vssd vssd vddd vddd ampg sky130_fd_sc_hd__buf_2
xampgb ampi vssd vssd vddd vddd ampgb sky130_fd_sc_hd__inv_2
xorstg orsti vssd vssd vddd vddd orstg sky130_fd_sc_hd__buf_2
xorstgb orsti vssd vssd vddd vddd orstgb sky130_fd_sc_hd__inv_2

* comparator clocks, evaluating while clk is low
xen1 cmp1_en vssd vssd vddd vddd en1b sky130_fd_sc_hd__inv_1
xen2 cmp2_en vssd vssd vddd vddd en2b sky130_fd_sc_hd__inv_1
xclk1 clk en1b vssd vssd vddd vddd clk1 sky130_fd_sc_hd__nor2_1
xclk2 clk en2b vssd vssd vddd vddd clk2 sky130_fd_sc_hd__nor2_1

* cmfb phases, non-overlapping
xclkb clk vssd vssd vddd vddd clkb sky130_fd_sc_hd__inv_1
xphi1 clkb phi2 vssd vssd vddd vddd phi1 sky130_fd_sc_hd__nor2_1
xphi2 clk phi1 vssd vssd vddd vddd phi2 sky130_fd_sc_hd__nor2_1
xphi1b phi1 vssd vssd vddd vddd phi1b sky130_fd_sc_hd__inv_1
xphi2b phi2 vssd vssd vddd vddd phi2b sky130_fd_sc_hd__inv_1

* cmfb precharge while in reset
xpre rst_n vssd vssd vddd vddd pre sky130_fd_sc_hd__inv_1
xpreb pre vssd vssd vddd vddd preb sky130_fd_sc_hd__inv_1

* calibration groups connected unless the code bit is set
xcal3 code3 vssd vssd vddd vddd cal3 sky130_fd_sc_hd__inv_1
xcal2 code2 vssd vssd vddd vddd cal2 sky130_fd_sc_hd__inv_1
xcal1 code1 vssd vssd vddd vddd cal1 sky130_fd_sc_hd__inv_1
xcal0 code0 vssd vssd vddd vddd cal0 sky130_fd_sc_hd__inv_1
.ends sigstep_core
