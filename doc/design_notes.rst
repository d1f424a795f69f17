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

Operating-point ties in every transient deck
   The 1 Gohm ties sat inside spice/ota.spice, so every transient deck
   simulated them. They now sit in the stability bench, on the OTA's gates
   and CMFB node by hierarchical name. ``.option rshunt=1e9`` was tried
   first, but it ties every node to ground, which pulled the gates and the
   CMFB node down and railed both outputs at tt. Every margin of the
   stability bench read the same as before the move at tt, ss and ff.

Offset left by input-offset storage
   Storage passes the OTA's input offset to the stage-2 input once. The first
   offset run (benches/offset.sp, 20 draws at tt) read a sigma of 2.55 mV
   and a mean of -0.57 mV, so the 3-sigma bound was -8.21 mV against the
   7.5 mV line of the range budget. One draw read 6.19 mV in reset and
   6.20 mV after amplify, so the pair sets it. The pair is now 192/0.2 um,
   and the bound was 6.63 mV (sigma 2.07 mV), and is 6.17 mV (sigma 1.91 mV)
   with the final 76 uA tail (CI run of commit 746e3d6). With the comparator
   and noise at 3 sigma taken in quadrature from the 12.5 mV left at
   r = 1.25, the smallest D+ headroom of the 20 draws is 0.21 mV in that run
   (0.2 mV short with the 58 uA tail).

Measurement noise above its line
   .noise of the OTA in its reset configuration (benches/noise.sp, estimates
   with the extracted cdac2) puts the noise that Cos freezes when orst falls
   at 0.497 mV at the stage-2 input at tt, through a transfer of
   (C1 + Cp1) / Cf = 4.13. Extra load switched onto the outputs in reset
   alone stopped helping near 0.36 mV, even with 13 pF, because the reset
   switch leaves about kT/Cos on each gate. Cos was therefore raised from
   1.47 to 4.4 pF. With the final OTA (76 uA tail) the noise bench gives
   0.303, 0.273 and 0.375 mV at tt, ss and ff. The total a code, with the OTA
   in amplify (0.35, 0.29 and 0.45 mV), the stage-1 reset noise (0.25, 0.22
   and 0.31 mV) and the comparator after the vote (0.16 mV, the plan's
   figure), is 0.55, 0.48 and 0.68 mV against the 0.4 mV line. With the
   folded-cascode sinks made noiseless in a trial deck the amplify term fell
   from 0.36 to 0.28 mV (58 uA tail), so the sinks are the next lever. The
   line is not met, and the model will carry these terms.

Settling at the hot crossings
   ``make crossings`` found settling of 130.1 ns at ss, 1.62 V, 110 C and
   123.7 ns at ff, 1.98 V, 110 C with resistors and capacitors high. The
   error decayed as one exponential of 22.5 ns from 760 ns on, with the
   pair's input within its linear range, and the amplify loop crossed over
   at 7.58 MHz with 93 degrees of margin, so the pair's transconductance set
   it. The pair runs near weak inversion, where gm for a given current falls
   with temperature, and high capacitors add load. The tail is now 76 uA
   (was 58) and each fold sink 32 units (was 23), which gives 105.3 and
   98.4 ns there and 72.1, 84.2 and 72.7 ns at tt, ss and ff (amplifier
   bench). A tail of 72 uA gave 109.9 ns, and a wider pair at 72 uA was
   slower (111.3 ns), because its gate capacitance lowers the feedback
   factor. The OTA now draws 84 uA with its cascode branches, above the
   70 uA line of the power budget, and the settling_hot row keeps the case.

Power measured while the bias was starting
   The analog power deck averaged conversions 1 and 2 after reset, but from a
   cold start the 2 uA reference needs about 3.5 us to charge the tail gates,
   so the OTA tail averaged 62.6 uA in that window against 78.7 uA later. The
   window is now conversions 6 and 7, after calibration, and the deck runs
   to 8.6 us. The earlier figures (191.8 and 192.4 uW) read low for the same
   reason.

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
   attenuation capacitor is now 14 units. Cvd was 25 units on the schematic
   and is 20 on the drawn array (below).

Uneven calibration steps
   Each group left a different share of itself behind, and the steps ranged
   from 1.70% to 2.43% at tt. Estimated bottom-plate routing of 0.4 fF per unit
   evens them out to 1.71% to 2.32% (calstep, tt, schematic).

Half-LSB step of 0.465 q
   A one-unit bridge to the 0.5 q unit ignored the bridge node's own load. On
   the schematic a 2.16 um square gave 0.501 q. The drawn bridge is two
   capacitors of 2.16 and 1.8 um (1.98 units), sized against the extracted
   load of the bridge node.

Calibration plate wiring
   The first floorplan put the calibration units inside the array with the
   attenuated node's tracks under them. Its extraction put 4.06 fF of wiring
   on the one-unit plate, which leaves about 30% of each removed unit on the
   top plate. Each group now has one met3 plate under its units, with its
   switch beside it, and carries 0.81, 0.62, 0.51 and 0.46 fF a unit on the
   1, 2, 4 and 8-unit plates besides the switch junction.

Gain ratio past the window once extracted
   With the schematic's 25-unit Cvd the extracted array read r of 1.277 at tt
   (calstep), 64 r = 81.7, past the window of 67 to 80. 19 units gave delta
   71, 70 and 75 at tt, ss and ff in the calibration bench, only at the edge
   at ss. 20 units give 73, 71 and 77, within 3 counts of each end. The
   schematic without wiring now reads r near 1.0, so only the extracted array
   is simulated.

Stage-2 steps uneven once extracted
   The calibration bench's per-q step sizes on the first extracted array were
   even for the 8, 8 and 4 q groups but 10% heavy for the 1 q group and 14%
   for the 0.5 q group, where the schematic had them within 0.3%. The ap bus
   ran 0.4 um from the dp0 bus and 1.2 um from the dp1 bus, the ap reset
   switch sat beside the dp1 switch, and the bridge's ap plate sat beside dp0,
   so dp1 coupled 1.78 fF to ap against 0.70 fF a unit for the large groups,
   and dp0 coupled 1.41 fF to ap past the bridge. A grounded bus now runs
   between ap and the bottom-plate buses, the ap reset switch moved away, and
   the bridge and dp0 sit outboard behind a dummy column. The couplings are
   0.64 to 0.69 fF a unit, dp0 to ap reads nothing, and the six steps lie
   within 0.9%. Delta at tt then fell from 75 to 73, which matches 64 r.

Calibration table from the wrong N
   The table, still built from N = 57.6 and r0 = 1.16 of the schematic, chose
   code 9 at tt on the extracted array and left -4.38%. It is now built from
   the 15 steps that calstep measures on the extracted array at tt and r0 =
   1.15, the calibration bench's ratio at code 0 there, and the residual is
   +0.29% at tt, +1.12% at ss and +0.09% at ff.

Quarter-q step
   One more full unit on the bridge node weighs 0.5 q, so the 0.25 q step of
   the measurement is a half-size unit (1.34 um square) beside the 0.5 q unit,
   with three switches of its own. The bridge grew to three parts (2.16, 1.8
   and 1.5 um, 2.57 units), equal to the two units and about 11 fF of bridge
   node wiring, and the last Cvd unit was trimmed to 1.75 um because the larger
   bridge loaded ap and raised r by 0.5%. On the extracted array (model stage2
   deck) the quarter step reads 0.249, 0.265 and 0.232 q at tt, ss and ff, and
   64 r moved by less than 0.15% at every corner. The step drifts with the
   capacitance corner because more of a small capacitor is perimeter. A second
   bridge was not drawn, because it would drift about twice as much.

Steps into codes 4, 8 and 12 heavy
   The tp wiring ran over each calibration group's plate, adding 0.49 to
   0.77 fF per unit and more in the larger groups, and each group had one
   switch whose junction weighed more per unit in the small groups. The
   one-unit group took off 0.925 of an average unit and the 8-unit group
   1.014, so the steps into codes 4, 8 and 12 stood 0.3 to 0.5 points above
   their neighbours. Each unit now has its own notched plate with the tp links
   clear of it and one minimum switch above it (m = 1, 2, 4, 8 per group). The
   groups take off 0.998 to 1.004 of an average unit, and the 15 steps at tt
   run smoothly from 1.78% to 2.43% (calstep on the extracted array, N from
   52.9 to 56.7 units).

Metal spacing and enclosure after the new bus
   Adding the quarter bus broke three rules: the calibration switches' drain
   strap sat 0.085 um from the via pads (m2.2), the device row was still
   placed from the dp5 bus so the new bus ran 0.05 um from the drain pads
   (m3.2), and the bottom-plate vias at plus and minus 0.84 um fell outside
   plates narrower than 1.8 um (m3.4). The strap moved 1.8 um up, the row
   follows the last bus, and every bottom-plate via has a met3 patch.

Kick left in the delta
   The pair's turn-on charge kicks the floating stage-2 plates and recovers
   unevenly through the bottom-plate switches, so it depends on the pattern,
   and D+ and D- end on opposite patterns. The kick bench holds comparator 2
   on the drawn cdac2 in the two final patterns at r = 1.15 (quarter unit at
   vcm), bisects each trip point and prints the delta error in half counts.
   Without cancellation it reads -0.19 to -0.78. With the 17 fF MIM on the
   tail inverter it reads -0.04 at tt, +0.07 at ss, -0.11 at ff, +0.17 at ss,
   1.62 V, 110 C, -0.13 at ff, 1.62 V, 110 C, -0.10 at ff, 1.98 V, 0 C and
   +0.09 at ss, 1.98 V, 0 C (signoff sim kick). Replica pfets with their gate
   on the input and their channel on the tail inverter (16/0.7 um, the MIM
   removed) followed the kick better, -0.12 to +0.10, but their channel sits
   on the plates while they track: q fell 7.5% to 14%, r at tt rose from 1.150
   to 1.298 (64 r = 83, past the window) and the amplifier gain to 4.267.
   A smaller replica moves too little charge, and a weaker or longer inverter
   nfet, a split capacitor with a delayed half, or a trigger from a sense
   replica left 0.14 to 0.15 at the worst point. What remains is timing: the
   capacitor and any replica release their charge as a step while the pair's
   charge ramps, early at ss and 110 C and late at ff. The capacitor stays,
   because it moves the most charge for the load it puts on the tracking
   plates, and the kick_residue row holds the worst point within 0.25 count.

Converter
---------

Wrong stage-1 decisions at ss, 1.62 V, 110 C
   At this operating point the converter gave 975 for code 985 and 112 for
   105, whatever came before. The third stage-1 decision of 985 started with
   21.8 mV across the top plates, and within 1 ns of the comparator's tail
   turning on the plates jumped by 30 and 47 mV, so the comparator saw 5 mV
   and decided the wrong way. The kick lands unequally because a bottom
   plate switched to VREFP sits behind a 2 um nfet of 1390 ohm against
   612 ohm to VREFN at that corner. A bench of cdac1, its drivers and the
   comparator alone decided wrong at +20 mV with the bits set that way. The
   VREFP switches are now four times and the VREFN switches three times the
   VCM switch, which leaves 3 to 5 mV of threshold shift at ss, 110 C and
   1 mV at ff, 110 C. Doubling only the VREFP switches reversed the shift at
   ff. 985 now converts to 982 or 983 and 105 to 106 (converter bench,
   function_past_full_scale). The remaining shift is at the edge of the 4 q
   kickback budget, and a smaller kick would need a change to the comparator
   that both stages share.

Delta two counts low at ss, 1.62 V, 110 C
   At this operating point the calibration bench read delta 69 where 64 r was
   71.1 (CI run of commit 746e3d6), so code 4 was chosen and +2.78% was left,
   above the 2.5% limit (gain_residual_hot). The residue before the five
   half-q votes was +0.96 mV in D+ and -0.97 mV in D-, yet the votes read 0
   and 1. When the comparator's tail turns on, tp2 and tn2 are kicked by about
   50 mV. The main-array groups parked at VREFP sit behind minimum switches of
   3219 ohm um there (1331 to VREFN) and were still 5 mV high 1.5 ns later,
   which moved the held residue by about 1.2 mV during the decision, with
   opposite signs in D+ and D-. Widening the VREFP and VREFN switches of the
   main array to 4 and 3 times the minimum gave delta 71 and +0.70% there, but
   at tt the comparator's own decision kick of about 0.3 mV then reversed the
   votes on a residue of 0.3 mV, and delta read 75 for 64 r of 73.7 (-2.31%).
   A 4 to 2 ratio read the same, and that change was not kept.

   The kick was then cancelled in the comparator itself. An inverter on the
   tail drives a 17 fF MIM capacitor onto each input with the opposite edge
   at the moment the pair's channel forms, and the tail switch went from 4 to
   2 um to limit the pair's charge at ff. A scratch deck of the held cdac2
   plates showed the threshold moving by 1.0 mV at ss, 110 C and 0.46 mV at
   tt before, and the kept sizing met one count at both on the calibration
   bench, where a 2 um or a 0.42 um inverter nfet each failed one of the two.
   The comparator added 17 fF to tp2, so r rose by 3.6% and delta read 79 at
   ff, and Cvd went from 20 to 18 units. The calibration bench now reads
   +0.14% at ss, 110 C (delta 71 for 64 r = 70.7), -0.28% at tt, +0.50% at
   ss and +1.77% at ff, where the delta reads 75 for 64 r = 76.4 (signoff
   sim, extracted cdac2). In-place comparator offset is 2.10 mV sigma over
   20 draws at tt, the decision at 1 mV takes 5.9 ns at ss, 0 C and 0.5 V,
   and the noise estimate fell to 0.18 mV.

make sim starting two runs
   With the new converter row at 110 C, ``make sim CORNER=ss VDD=1.62`` also
   started that row's own operating point. scripts/corner_args.py now always
   passes the temperature and the input pattern, so exactly one run starts.

Simulation time
   The calibration deck (7.6 us simulated) took 13.4 minutes of CPU at tt with
   ngspice's default sparse solver. With KLU a 1.5 us section took 90 s against
   about 160 s, so the converter, calibration and power decks run on KLU. None
   of them runs .noise, which KLU breaks. The buffers of the switch drivers were
   also removed, because the largest gate they drive is about 12 fF.

Count error of a whole count at ff, 1.62 V, 110 C
   make crossings read delta 75.5 for 64 r = 76.8 at fast transistors,
   1.62 V and 110 C with low passives (count error -1.32, residual +2.00%).
   The same deck with a 0.5 ns maximum step read the same, and with reltol
   1e-4 it read 76.5 (count error -0.34, residual -0.07%). ngspice's default
   reltol of 1e-3 allows half a millivolt on a 0.5 V plate, more than the
   0.25 q (0.8 mV) that the last votes resolve. The calibration and test-mode
   decks now run at reltol 1e-4, which doubles their CPU time (5.7 minutes a
   run at that crossing against 2.9).

Benches that start from their operating point
   A calibration run of 7.6 us took about seven minutes of CPU on the CI
   machine, and CI needs 46 of them with the draws at ff. The calibration,
   averaged-calibration, test-mode and power decks now start from the DC
   operating point with the supplies, references and bias settled, and run a
   controller built with no warm-up conversions (make rtl builds it beside the
   product's). Before the quarter count the 3.1 us calibration deck read delta
   73, code 7 and -0.27% at tt, where the 7.6 us deck in the CI of commit
   571ad07 read 73, 7 and -0.28%. The converter bench keeps the cold
   start from discharged capacitors at every corner. Decks whose figures are
   settled voltages (stage2, chain, calstep, offset, amplifier) take a larger
   maximum time step, checked against the old one: calstep's steps moved by
   less than 0.002 points, the offset by 0.02 mV and the settling time by
   0.03 ns. The comparator's bisections keep their 20 ps step, because at
   0.2 ns the in-place offset of a draw moved from -0.18 to -4.98 mV.

Decisions near a level at a 2 ns step
   The kick bench found that a 2 ns maximum step moves both of its trip
   points by about 3 mV, and the half-count calibration deck at ff read delta
   75 at a 2 ns step and 76 at 0.25 ns, with decision 6 of D+ only 0.05 q
   from its level. The quarter-count deck at ff reads delta 76.0 and count
   error -0.38 at 2 ns, -0.37 at 1 ns and -0.40 at 0.25 ns, with the same
   decisions in every case, so it keeps the 2 ns step, which takes 2.8 CPU
   minutes a run against 5.5 at 0.25 ns.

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

Longer mismatch run of the calibration
   ``make calibration-draws DRAWS=60`` (60 draws at tt, extracted cdac2, with
   the OTA before its tail current was raised to 76 uA) met 2.5% in every
   draw, from +0.02% to +2.50%. The first 20 draws are those of CI and lie
   within +0.47%. Four later draws read delta 72 instead of 73 and chose code
   6, which left +2.19% to +2.50%, so the worst draw sits on the limit, as
   the budget's count error of up to one count predicts. The eighth
   comparison at 0.25 q of the plan would halve that term.

Ratio from one group
   The calibration bench took the stage-2 count from the first 8 q step, so a
   stray on that group alone moved the residual one for one. The count now
   comes from the whole span that the stage-2 steps cover, each weighed by
   its size in q, and the bench prints r at code 0 from the measurement
   cycles beside it.

Clock power left out
   The logic deck measured the clock source's power, but the power bench
   left it out of total_uw. It is counted now (0.55 uW at tt).

CI time
   The first clean-clone CI took 27 minutes on 8 cores, about 180 core-minutes,
   most of it in the 23 calibration runs (5.6 minutes each) and the 3 converter
   runs (8.8 minutes each). With cdac2 drawn and both configurations run, the
   clean-clone CI of commit 746e3d6 took 17 minutes, about 105 core-minutes: a
   calibration run now takes 2.5 minutes and a converter run 4.6 minutes,
   measured from file times with eight runs side by side. A second run of the
   same work (commit 2bf1085, 113 core-minutes) took 28 minutes. On a 2-core
   machine either would take about an hour, inside the 120 minutes that CI
   allows.

Model and test mode
-------------------

Amplify-phase noise reading high in mismatch draws
   The first model run at ss (20 draws) read the noise that the stage-2
   plates take when tracking ends as anything from 0.29 to 0.98 mV, and the
   draw with 0.98 mV gave the lowest SNDR, 58.9 dB. benches/noise.sp tied the
   amplifier's gates to a fixed level for its operating point, so in a
   mismatch draw the amplifier's own offset drove it open loop towards a rail.
   The gates are now tied to the outputs through 1 Gohm, as the reset
   switches join them, and ten draws at ss read 0.288 to 0.293 mV
   (``signoff sim signoff/sigstep.toml noise --corner ss --samples 10``).

Comparator noise from a latched operating point
   The first .noise of the comparator tied its latch outputs together and left
   the integrating nodes free. They settled 20 mV below the tail, with the
   input pair in triode and a gain of 0.03, which says nothing about a
   decision. The integrating nodes are now held at 0.25 V through noiseless
   1 kohm, and the white noise density at 20 MHz over the pair's gain is
   integrated over 1 / (2 T). T runs from the clock edge until the integrating
   nodes average 0.5 V in a transient of the same deck, 0.48 ns at a common
   mode of 0.25 V and 0.66 ns at 0.5 V (tt). The estimates are 0.19 and
   0.20 mV (model/decks/comparator.sp, tt).

Model delta apart from the transistors
   With the first comparator the agreement bench read a model delta of 75
   against 73 from the test-mode deck at tt, the limit of the row. The
   model's C0 step at the stage-2 plates is 62.65 mV against 62.38 mV in the
   calibration bench's node voltages, so its r was 1.157 against 1.151. 64 r
   was then 74.07, just above an even count, and with both offsets near zero
   D+ and D- round the same way, so the delta moves by two counts for 0.5% of
   r. A reset of 800 ns between the two cycles, C0 switched at the start of
   amplify, a gap between reset and amplify, KLU and a 2 ns time step each
   moved the chain deck's step by under 0.003 mV, and the cause of the 0.43%
   is not found. With the kick-cancelled comparator and 18 Cvd units the
   bench reads 0 counts at tt and ss and +2 at ff (signoff sim, agreement).
   At ff the model's r of 1.193 equals the calibration bench's 1.194, and
   the transistors read 75 for 64 r = 76.4 because of what is left of the
   comparator's kick, which the model does not carry.

C0 step of the model against the calibration bench
   The chain deck held comparator 2 in reset, while the measurement clocks
   it twelve times on the held plates. With comparator 2 clocked in cycles 6
   to 17 as the controller runs it, the plates read just before each cycle's
   evaluation fall by 0.06 mV when the amplifier returns to reset at cycle 7
   and then by 0.040 mV at each evaluation, so the five votes see 62.33 mV
   where 15 ns after tracking the plates hold 62.65 mV (tt). Without the
   comparator clocked the plates stay at 62.59 mV. The fall per evaluation
   is mostly numerical: it is 0.015 mV with reltol 1e-4 and 0.011 mV at a
   0.2 ns step, against 0.040 mV at the deck's 2 ns step and reltol 1e-3. The
   calibration bench, at reltol 1e-4, holds 62.38 mV 15 ns after tracking
   (CI of this change, tt), so the model's voted figure lands near it, but
   about two thirds of its fall is numerical and the cause of the rest of
   the 0.43% between the two decks is still not found. The model takes the
   voted figure. The deck keeps its 2 ns step for now, because at 0.2 ns it
   takes 3.3 CPU minutes a draw against 1.2.

Stage 1 from the chain deck
   The model drew stage 1 from the MIM's typed mismatch with numpy, so its
   draw n was not SPICE draw n. The chain deck now also steps C0 up and
   across, then the 32-unit group up and each smaller group down, as a
   conversion takes them, on the simulated cdac1 with its comparator and the
   amplifier's inputs as load, while stage 2 votes. The model builds its
   stage-1 steps and the injection from these, and the amplifier's transfer
   from the injection over C0's swing. The steps of a side differ by up to
   1.3% for the small groups, because the plates sit away from vcm as in a
   conversion, while the two sides' sum stays within 0.05% of steps taken
   from vcm.

Residual gain error against r, with noise
   model/sweep.py reads the blocks of one model draw at ss (``make model
   CORNER=ss``, then ``make sweep``) and moves r from 1.05 to 1.25 by resizing
   the stage-2 top plate, so that each calibration code still takes its
   measured units off a plate of N r / r0. On the blocks of draw 1 of the CI
   run of commit 571ad07 the residual stays within -1.36% and +1.60% without
   noise. With the noise terms of the model (kT/C of the reset top plates,
   the amplifier noise frozen on Cos and taken in tracking, both from .noise,
   and the comparator's estimate on every decision), 1000 measurements at
   each r give a sigma of 0.40% to 1.40%, and the worst reaches +4.1%. At
   r = 1.22, where 64 r lies halfway between two counts, 17% of them leave
   more than 2.5%, and over the whole sweep 1.7% do (doc/residual.png). The
   measurement noise a code is about 0.5 mV at the stage-2 plates against
   the plan's 0.4 mV, and it is listed as open in signoff/pending.

Residual at one rounding only
   The sweep above scored each r at the rounding that draw 1's offsets gave,
   so it missed the worse one: at 64 r = 79.05 a part whose offsets round D+
   up reads 80, takes code 12 and leaves -2.70% with no noise. With the
   quarter count and the evened calibration steps, the sweep now steps the
   stage-2 offset across a quarter q at each r, which takes D+ and D-
   through every pair of roundings, and reports the worse. On draw 1 at ss
   of the CI of commit 1e24416 the noiseless residual stays within -1.60%
   and +1.80% (worst at r = 1.218). With noise, the two-cycle mode puts up to
   5.3% of 1000 calibrations past 2.5% (at r = 1.086), and eight pairs
   (CAL_AVG) none, with a worst of -2.02% and +2.23% (doc/residual.png). Over
   the 20 draws the noiseless worst is -1.85% to +1.84% (sweep_residual).

Feedback fault and the model
   The planted fault tests/faults/cf_15_units_one_side.patch leaves one
   side of the amplifier with 15 feedback units. amp_gain catches it at
   every corner (4.25 to 4.27 against 4.17, CI of 571ad07). The model sees
   it through its chain deck: in a patched copy its r at code 0 went from
   1.151 to 1.206 and its delta from 73 to 77 at tt, while the test-mode
   deck read 76 (agreement bench, signoff sim).

Amplifier gain at the top of its window
   amp_gain's window of 4.05 to 4.17 was set one count of delta either side
   of 4.11, the gain at tt with the first comparator. The kick-cancellation
   capacitors add 17 fF to each stage-1 top plate, which raises the charge
   that moves onto Cf, and the gain now reads 4.132 to 4.155 at the three
   corners (CI of 571ad07) and 4.1699 at slow transistors with low passives
   (make crossings). The row is met everywhere, but that crossing sits at the
   limit, and the window was not moved.

TEST held high starting a second pair
   The controller samples TEST at every conversion boundary, so a TEST held
   through the pair starts another pair and no conversion follows, which
   leaves FORCE with nothing to act on. The test-mode deck holds TEST from
   300 ns to 5.2 us, across the boundary where the pair starts, and lowers it
   inside the pair. The datasheet's test-mode section says the same.

Controller
----------

Routed controller over the power limit
   With the power bench simulating the controller as the OpenROAD flow routed
   it, with its SPEF wiring, total_uw read 252.76 uW against 250 uW, where the
   unplaced synthesis netlist had read 227.63 uW. The stock clock tree put
   three buffers on each of its 7 clock nets, 7 of them on the ungated CLK root
   that toggles every cycle for 13 sinks, and 1.9 pF of wiring. The flow now
   builds no clock tree: CLK drives the five clock gates and the eight
   ungated registers, each gate drives its own bank, and the repair after the
   tree is done on the real clocks. The die went from 40% to 65%
   utilisation. logic_uw fell from 72.8 to 56.1 uW and total_uw to 240.0 uW
   (power bench, tt, signoff sim). Setup slack is 2.24 ns and hold slack
   0.12 ns at the worse of the slow and fast corners (flow bench).

Clock power read low
   The logic deck took the clock pin power from the clock source through its
   50 ohm, and with 100 ps edges the source takes back on the fall what it
   gave on the rise, so it read 0.72 uW where a driver would draw about 4 uW.
   The deck now integrates the charge pushed into CLK from each rising edge
   to just before the fall, times the supply, and reads 3.99 uW. Tests run the
   deck's own clock lines on 50 fF, 200 fF and 100 kohm loads.

Reset that never took hold in Verilator
   Verilator starts every register at 0, so the controller's reset
   synchroniser saw no edge while RST_N was low from time zero, and the logic
   bench failed twice at 55 ns. The bench now runs the clock for four cycles
   before it asserts reset, and the Icarus reset test still covers reset held
   from power-up. A controller built with no warm-up starts a pair within
   those four cycles, so the bench counts the pairs after reset from the
   moment RST_N falls.

Forced code taken half updated
   FORCE_EN and FORCE were registered into CODE at cycle 7 with no
   synchroniser, so pins that moved at that edge could apply, for a whole
   conversion, a code that was neither the old one nor the new one (R24). The
   controller now samples both at the ends of cycles 17 and 18, takes the word
   at the boundary only when the two samples agree, and keeps the last word
   taken otherwise. The logic bench moves the pins across every rising edge of
   a conversion, some bits 100 ps before the edge and the rest 100 ps after,
   and reads CODE in the next three conversions. Run against the old
   registration, in the controller and the reference alike, that case read a
   mixed code after the edge ending cycle 7.
