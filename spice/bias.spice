.subckt bias ibias vbp vbpc vbn vbnc vdda vssa

* input diode
xin ibias ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 2 uA, l 4 for matching

* pmos reference, 2 uA
xpm vbp ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2 $ 2 uA, two units speed up power-up
xpr pref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2 $ two ota current units, w/l of 4 as at 0.25 uA/um on the l 1.0 row (gm/ID 15)
xprc vbp vbpc pref vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ replica of the ota pmos cascode

* sink reference, 1 uA
xnp nsrc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpc vbn vbpc nsrc vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrc vbn vbnc nref vssa sky130_fd_pr__nfet_01v8 w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the ota nmos cascode
xnr nref vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, lvt keeps vbn below 0.6 V at ss

* nmos cascode bias
xcnm vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.45 uA
xcnd vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong inversion, puts the fold nodes near 0.2 V

* pmos cascode bias
xcpm vbpc ibias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 uA
xcpd vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong inversion, 0.2 V or more across the pmos sources

* wire loads, 10 fF of routing to the ota each
cwbp vbp vssa 10f
cwbpc vbpc vssa 10f
cwbn vbn vssa 10f
cwbnc vbnc vssa 10f
.ends bias
