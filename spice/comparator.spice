.subckt comparator inp inn clk outp outn vdda vssa

* clock inversion
xclkn clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail and five reset gates
xclkp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for even edges

* input pair and tail
xtail tail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limits the pair overdrive at ff, where its channel charge is largest. 5.9 ns at 1 mV and 0.5 V, ss, 0 C
xinp dm inp tail vdda sky130_fd_pr__pfet_01v8 w=40 l=0.7 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 28 um2 for 2 mV sigma at 10 mV um, four fingers
xinn dp inn tail vdda sky130_fd_pr__pfet_01v8 w=40 l=0.7 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 28 um2 for 2 mV sigma at 10 mV um, four fingers

* regenerative latch
xlatchpm om op dm vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ regenerates in under 1 ns at tt
xlatchpp op om dp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ regenerates in under 1 ns at tt
xlatchnm om op vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width, set by the pmos-side regeneration
xlatchnp op om vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pmos width, set by the pmos-side regeneration

* reset to ground
* The tail is grounded in reset as well. Left floating, it creeps for microseconds at 110 C
* after every bit and drags the held top plate through the pair's gate capacitance.
xresettail tail clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the tail in reset, so it cannot creep and drag the inputs
xresetdm dm clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears a few fF in well under the 25 ns reset
xresetdp dp clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetom om clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetop op clkb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback cancellation
* The pair's channel forms as the tail rises and pulls about 50 mV of common mode onto the
* floating top plates, which recover unevenly behind the reference switches. An inverter on
* the tail drives a capacitor onto each input with the opposite edge at the same moment.
* A capacitor switched over the whole supply moves the most charge for the load it adds to the
* top plates while they track. A replica pfet on tailb follows the pair more closely, but one
* sized for the same charge loads them about five times as much and raises r and the residue
* amplifier's gain.
xtailbn tailb tail vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so tailb falls no sooner than the pair's channel forms. At 0.42 um the error moved from ss, 110 C to ss, 0 C
xtailbp tailb tail vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds tailb at vdda through reset
xcancelp inp tailb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 17 fF, 31 fC at tt, the pair's charge in its first nanosecond of evaluation
xcanceln inn tailb sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ 17 fF, 31 fC at tt, the pair's charge in its first nanosecond of evaluation

* set and reset, active low
* A weak nfet puts the trip point near 1 V, so the common-mode rise of both outputs
* at the start of evaluation never reaches the latch.
xsetn setb op vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak nfet raises the threshold, so only a settled latch flips it
xsetp setb op vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresn resetb om vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak nfet raises the threshold, so only a settled latch flips it
xresp resetb om vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand latch
xqpa outp setb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand latch, drives one adc bridge or inverter input
xqpb outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqna outp setb qmid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqnb qmid outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbpa outn resetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbpb outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbna outn resetb qbmid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbnb qbmid outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
