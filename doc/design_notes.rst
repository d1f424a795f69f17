Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures
name the run that made them and whether it simulated the schematic or the model.

Residue amplifier
-----------------

Mirror ratios off by 25%
   Mirrors drawn as single devices of very different widths fell into
   different model bins, and the tail gave 25% less current than designed, so
   the output sat at ground. Every mirror is now built from identical unit
   devices.

Gain of 58.5 dB at ff
   The L = 0.2 um input pair has a gm/gds of only 26 at ff, and the NMOS sinks
   had 0.14 V across them. The input drains are now cascoded by pfets whose
   gates sit at ground, and the folding nodes were raised to about 0.2 V. The
   gain in the reset loop reads 65.9 dB at ff (stability bench).

Settling of 124 ns at tt
   With Cos of 0.5 pF the amplify loop crossed over at 6.8 MHz. Cos was raised
   to 1.47 pF, the CMFB capacitors were made smaller, and 10 uA moved from the
   cascode branches into the tail. The amplifier bench now reads 91.7 ns at tt
   and 106.8 ns at ss (schematic).

CMFB pulling the residue
   The sampling capacitors of the switched-capacitor CMFB pulled each output
   2% of the way to vcmo in every cycle of amplify. Phase 2 is now gated by
   orst, so they reach the outputs only in reset.

Slow common-mode loop
   L = 2 um CMFB devices put about 1 pF on the control node, the loop crossed
   near 1 MHz, and the output common mode fell 80 mV at the amplify edge at ff.
   The CMFB devices now use the 2/1 um unit of the sinks, which gives a loop of
   5 to 8 MHz.

Charge kicked onto the CMFB node
   Charge from the orst switch landed on the CMFB control node when orst fell.
   The switch order was swapped so that the phase-2 switch, already open,
   shields the node.

Bias spread under mismatch
   With short mirror devices the bias current spread by plus or minus 13% over
   4 mismatch samples, and settling ranged from 99 to 118 ns. The bias now uses
   8/2 um units, a two-unit 2 uA reference and an L = 4 um input mirror, which
   gives plus or minus 5.5%.

Operating-point ties
   The ac analyses of the stability bench need a DC path on nodes that hold
   only charge. Ties of 1 Tohm lost to junction leakage at 110 C and set the
   gates near 0.1 V, so the ties are 1 Gohm to vcmo. Each carries under 50 pA
   in use, which moves a held residue by far less than a count in 150 ns.

Stage-2 plates starting at common mode
   The first amplifier bench started with the stage-2 plates at the common
   mode and understated settling by about 7 ns at ss. The bench now converts
   the opposite residue first, as a real conversion would leave it.

Comparator and capacitor arrays
-------------------------------

Offset of 2.7 mV
   An 18 um2 input pair gave an offset sigma of 2.7 mV, because the kit's pfet
   mismatch measured about 9 to 10 mV um. The pair is now 40/0.7 um (28 um2),
   which gives 1.99 mV at 0.25 V and 1.72 mV at 0.5 V common mode over 40
   seeded mismatch runs at tt (schematic). The input pair's channel charge then
   sets the energy at 0.64 to 0.81 pJ a decision at tt, about three times the
   0.25 pJ of the plan. Each comparator is clocked only in its own comparisons.

Stage-1 top plate drifting at ff
   The comparator's tail floated in reset and crept, dragging the stage-1 top
   plate through the pair's gate capacitance by 0.2 mV in 140 ns at ff, 110 C.
   The tail is now grounded in reset, and the drift is 2 uV.

First calibration step of 1.47% at ff
   With a 16-unit attenuation capacitor and a Cvd of 28 units (N near 60 at
   tt), the first step fell to 1.47% at ff. The MIM unit is 19% smaller at the
   low-capacitance corner while the comparator and junction capacitance are
   not, and a removed one-unit group leaves about 9% of itself behind. The
   attenuation capacitor is now 14 units and Cvd 25, which gives N = 54.6 units
   at tt (57.6 effective, with the junctions that removed groups leave behind).
   The calibration table is built from the effective N and the gain ratio of
   1.16 at tt.

Uneven calibration steps
   Each group left a different share of itself behind, and the steps ranged
   from 1.70% to 2.43% at tt. Estimated bottom-plate routing of 0.4 fF per unit
   evens them out to 1.71% to 2.32% (calstep, tt, schematic).

Half-LSB step of 0.465 q
   A one-unit bridge to the 0.5 q unit ignored the bridge node's own load. The
   bridge is now a 2.16 um square, and the step reads 0.501 q.

Converter
---------

Simulation time
   The calibration deck (7.6 us simulated) took 13.4 minutes of CPU at tt with
   ngspice's default sparse solver. With KLU a 1.5 us section took 90 s against
   about 160 s, so the converter, calibration and power decks run on KLU. None
   of them runs .noise, which KLU breaks. The buffers of the switch drivers were
   also removed, because the largest gate they drive is about 12 fF.

Controller power over its budget line
   On the kit's cell netlists, which carry no junction or wiring capacitance,
   the gate-level controller draws 27.0 uW over one conversion at tt. On the
   kit's cell layouts extracted by signoff it draws 47.9 uW, above the 35 uW
   line of the power budget, mostly in 84 flip-flops and 5 clock gates. The
   power bench uses the extracted cells, and the total of 191.8 uW (schematic,
   clean-clone run of .ci/run) still meets the specification's 250 uW.

Power bench missing controller cells
   The power bench simulates the controller's gate-level netlist on the kit
   cells that the configuration lists. A change of the calibration table made
   synthesis pick nine cells outside that list, and the first full run's power
   deck stopped on an unknown subcircuit. Synthesis now may use only the cells
   of rtl/synth_cells.txt, which the configuration lists as well.

CI time
   The signoff run of the clean-clone CI took 27 minutes on 8 cores, about 180
   core-minutes, most of it in the 23 calibration runs (5.6 minutes each) and
   the 3 converter runs (8.8 minutes each). On a 2-core machine the same run
   would take about 90 minutes, close to the 120 minutes that CI allows.
