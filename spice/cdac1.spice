.subckt cdac1 vinp vinn tp tn vrefp vcm vrefn smp smpb rst m6 m5 m4 m3 m2 m1 m0 h6 h5 h4 h3 h2 h1 h0 l6 l5 l4 l3 l2 l1 l0 vdda vssa

* top-plate sampling
xsamplenp tp smp vinp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron 1.4k at 0.5 V ss, 3 ns on 2.3 pF
xsamplepp tp smpb vinp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, off below 0.6 V (9e8 ohm um at 0.5 V ss)
xsamplenn tn smp vinn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron 1.4k at 0.5 V ss, 3 ns on 2.3 pF
xsamplepn tn smpb vinn vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, off below 0.6 V (9e8 ohm um at 0.5 V ss)

* top-plate reset
xresetp tp rst vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 1.3k at 0.25 V ss, 3 ns on 2.3 pF
xresetn tn rst vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 1.3k at 0.25 V ss, 3 ns on 2.3 pF

* positive array
xcp5_0 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_1 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_2 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_3 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_4 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_5 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_6 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_7 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_8 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_9 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_10 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_11 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_12 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_13 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_14 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_15 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_16 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_17 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_18 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_19 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_20 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_21 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_22 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_23 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_24 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_25 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_26 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_27 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_28 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_29 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_30 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp5_31 tp bp5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_0 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_1 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_2 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_3 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_4 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_5 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_6 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_7 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_8 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_9 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_10 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_11 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_12 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_13 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_14 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp4_15 tp bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_0 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_1 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_2 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_3 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_4 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_5 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_6 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp3_7 tp bp3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp2_0 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp2_1 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp2_2 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp2_3 tp bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp1_0 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp1_1 tp bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp0_0 tp bp0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcp6_0 tp bp6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* positive bottom-plate switches
* The comparator's kickback reaches the bottom plates through the array. The vrefp switches
* are the widest, because a slower 0.5 V path turns that kick into a differential error of
* over 20 mV at ss, 110 C and 1.62 V.
xmp5 bp5 m5 vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron 1.4k at 0.5 V ss, 0.8 ns on 0.55 pF
xhp5 bp5 h5 vrefp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 350 ohm at 0.5 V (ss, 110 C), 1.7 times the vrefn switch
xlp5 bp5 l5 vrefn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 200 ohm at 0 V (ss, 110 C), as fast as vrefp at ff
xmp4 bp4 m4 vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 2.7k at 0.5 V ss, 1.1 ns on 0.41 pF
xhp4 bp4 h4 vrefp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the vcm switch
xlp4 bp4 l4 vrefn vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the vcm switch
xmp3 bp3 m3 vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron 5.5k at 0.5 V ss, 1.3 ns on 0.24 pF
xhp3 bp3 h3 vrefp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the vcm switch
xlp3 bp3 l3 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the vcm switch
xmp2 bp2 m2 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhp2 bp2 h2 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xlp2 bp2 l2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xmp1 bp1 m1 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhp1 bp1 h1 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xlp1 bp1 l1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xmp0 bp0 m0 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhp0 bp0 h0 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xlp0 bp0 l0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xmp6 bp6 m6 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhp6 bp6 h6 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xlp6 bp6 l6 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch

* negative array
xcn5_0 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_1 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_2 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_3 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_4 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_5 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_6 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_7 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_8 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_9 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_10 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_11 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_12 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_13 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_14 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_15 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_16 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_17 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_18 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_19 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_20 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_21 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_22 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_23 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_24 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_25 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_26 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_27 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_28 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_29 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_30 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn5_31 tn bn5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_0 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_1 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_2 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_3 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_4 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_5 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_6 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_7 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_8 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_9 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_10 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_11 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_12 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_13 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_14 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn4_15 tn bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_0 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_1 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_2 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_3 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_4 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_5 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_6 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn3_7 tn bn3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn2_0 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn2_1 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn2_2 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn2_3 tn bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn1_0 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn1_1 tn bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn0_0 tn bn0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcn6_0 tn bn6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* negative bottom-plate switches
xmn5 bn5 m5 vcm vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron 1.4k at 0.5 V ss, 0.8 ns on 0.55 pF
xhn5 bn5 h5 vrefn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the vcm switch
xln5 bn5 l5 vrefp vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the vcm switch
xmn4 bn4 m4 vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron 2.7k at 0.5 V ss, 1.1 ns on 0.41 pF
xhn4 bn4 h4 vrefn vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three times the vcm switch
xln4 bn4 l4 vrefp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the vcm switch
xmn3 bn3 m3 vcm vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron 5.5k at 0.5 V ss, 1.3 ns on 0.24 pF
xhn3 bn3 h3 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three times the vcm switch
xln3 bn3 l3 vrefp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the vcm switch
xmn2 bn2 m2 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhn2 bn2 h2 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xln2 bn2 l2 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xmn1 bn1 m1 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhn1 bn1 h1 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xln1 bn1 l1 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xmn0 bn0 m0 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhn0 bn0 h0 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xln0 bn0 l0 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch
xmn6 bn6 m6 vcm vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xhn6 bn6 h6 vrefn vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the vcm switch
xln6 bn6 l6 vrefp vssa sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times the vcm switch

* wire loads, estimated
cwirep tp vssa 20f $ top-plate routing
cwiren tn vssa 20f $ top-plate routing
cwirep5 bp5 vssa 15f $ bottom-plate routing
cwirep4 bp4 vssa 8f $ bottom-plate routing
cwirep3 bp3 vssa 4f $ bottom-plate routing
cwirep2 bp2 vssa 2f $ bottom-plate routing
cwirep1 bp1 vssa 1f $ bottom-plate routing
cwirep0 bp0 vssa 1f $ bottom-plate routing
cwirep6 bp6 vssa 1f $ bottom-plate routing
cwiren5 bn5 vssa 15f $ bottom-plate routing
cwiren4 bn4 vssa 8f $ bottom-plate routing
cwiren3 bn3 vssa 4f $ bottom-plate routing
cwiren2 bn2 vssa 2f $ bottom-plate routing
cwiren1 bn1 vssa 1f $ bottom-plate routing
cwiren0 bn0 vssa 1f $ bottom-plate routing
cwiren6 bn6 vssa 1f $ bottom-plate routing

.ends cdac1
