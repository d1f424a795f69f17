# sigstep

sigstep is a 10-bit, 1 MS/s two-step SAR analog-to-digital converter in SKY130 for on-die
voltage and temperature telemetry. A 6-bit first stage samples on the top plate of a MIM
capacitor DAC, a folded-cascode amplifier passes four times its residue to a split
second-stage DAC, and a second SAR resolves the rest with one bit of overlap. The converter
measures its own inter-stage gain in two conversion cycles, to a quarter of a half-LSB count,
and trims the second-stage reference with a 4-bit capacitor array, so the tester needs no code
histogram. An averaged mode (CAL_AVG) repeats the measurement eight times and maps the mean.
A production test mode reads the measurement out.

```
                                 ┌────── Cf, 16 units a side ──────┐
                                 │                                  │
VINP, VINN ─[TG]─ cdac1 ─[amp]─ summing ─ Cos ─ ota ───────────────┴─[TG]─ cdac2 ─── comparator 2
                    │            nodes          folded cascode,           split, Cvd,        │
               comparator 1      (VCM in reset) SC CMFB, 0.5 V out        4-bit cal array    │
                    │                                                                        │
                    └─────────────────── sigstep_ctrl (SystemVerilog) ───────────────────────┘
                                 DOUT[9:0], DVALID, CAL[3:0], CAL_BUSY, CAL_RANGE
```

cdac2 is drawn (layout/cdac2.py) and every bench that holds it simulates its extraction. The
other blocks (cdac1, the comparator, the amplifier, bias and switch drivers) are simulated
from their schematic netlists, and the kit's logic cells from their extracted layouts. The controller goes through the kit's stock OpenROAD flow, and the
power bench simulates it as routed.

![cdac2 as drawn, both sides mirrored about the vertical axis](doc/cdac2_layout.png)

## Results

Figures from `bash .ci/run` on a clean clone of commit 1e24416 (`make test`, which runs
`signoff run` on signoff/cdac2.toml and signoff/sigstep.toml), 2026-12-21. "Extracted" means
cdac2 extracted from its layout with the other blocks from their schematics, "routed" the
controller as the OpenROAD flow routed it, and "model" the Python model on block
simulations made at the corner in the same run. signoff/cdac2.toml ends SIGNOFF PASS, and
signoff/sigstep.toml ends SIGNOFF PASS with all 37 of its rows met. The datasheet (doc/datasheet.rst) has every figure and the
curves.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 110 C) | Source |
|---|---|---|---|---|---|
| Residual gain error after calibration | within 2.5% | +0.54% (delta 73.5, code 7) | -0.93% (71.5, 6) | +1.10% (76.0, 9) | extracted |
| Residual gain error, 20 mismatch draws | within 2.5% | -1.05% to +1.11% | | -0.84% to +1.32% | extracted |
| Calibration step, 15 steps (cal_step, cal_step_drawn) | 1.5% to 3.0% | 1.78% to 2.43% | 1.85% to 2.55% | 1.70% to 2.29% | extracted |
| cdac2 DRC (Magic, KLayout) and LVS | no error, match | pass | | | layout |
| Residue amplifier settling to 0.5% | at most 120 ns | 71.9 ns | 84.0 ns | 72.6 ns | extracted |
| Differential phase margin, lower of amplify and reset | at least 60 deg | 89.5 deg | 95.2 deg | 87.3 deg | extracted |
| Common-mode phase margin, lower of amplify and reset | at least 60 deg | 73.2 deg | 76.2 deg | 72.8 deg | extracted |
| SNDR after calibration, 20 draws | at least 57 dB (59 dB stretch) | | 60.49 dB worst, 60.88 dB median | | model |
| DNL after calibration, 20 draws | within 0.7 LSB | | -0.21 to +0.37 LSB | | model |
| Delta code, model less transistors | within 2 counts | 0 | 0 | +0.5 | model, extracted |
| Code error after calibration, four DC inputs | within 1.0 LSB (tt), 1.5 LSB | -0.52 to +0.61 LSB | -0.55 to +0.60 LSB | -0.55 to +0.21 LSB | extracted |
| Conversion offset before trim (reported) | none | -0.54 LSB | -0.52 LSB | -0.32 LSB | extracted |
| Power at 1 MS/s, analog and logic | at most 250 uW | 243.9 uW (analog 181.8, controller 57.9, clock 4.2) | | | extracted, routed |
| Controller against its reference model, Icarus and Verilator | no failure | 0 of 5,182,950 checks | | | RTL |
| Unknown outputs after reset, Icarus | none | 0 | | | RTL |
| Controller through the OpenROAD flow: violations, setup and hold slack at the slow and fast corners, 5% derate | 0, at least 0 ns | 0, 2.02 ns, 0.11 ns | | | routed |

The project's own rows, from the same run:

| Row | Limit | Figure | Source |
|---|---|---|---|
| Count error, delta less 64 r from node voltages (half-LSB counts) | within 0.75 | +0.13 at tt, +0.44 at ss, -0.29 at ff | extracted |
| Count error, 20 draws at tt (reported) and at ff | within 0.75 | -0.43 to +0.38 at tt, -0.70 to +0.15 at ff | extracted |
| Count error at ff, 1.62 V, 110 C, passives low | within 0.75 | -0.34 (delta 76.5, residual -0.07%) | extracted |
| Kick left in the delta at ss, 1.62 V, 110 C | within 0.25 count | +0.16 | extracted |
| Averaged calibration of two pairs: measurement cycles, CAL less the table's code | 4, 0 | 4 and 0 (both pairs 73.5, code 7) | extracted |
| Averaged mode, worst of 1000 noisy calibrations of eight pairs, each of 20 draws at ss | within 2.5% | -1.56% to +1.45% | model |
| Noiseless residual over r = 1.05 to 1.25 at every rounding, 20 draws at ss | within 2.0% | -1.85% to +1.84% | model |
| Test mode: forced code 13 applied, CAL kept | 13, 1 | 13 and 1 at every corner | extracted |
| Residual gain error at ss, 1.62 V, 110 C | within 2.5% | +0.72% (delta 70.5, code 5) | extracted |
| Code error with inputs past each end of full scale, ss, 1.62 V, 110 C | within 1.5 LSB | -0.57 to +0.57 LSB | extracted |
| Settling at ss, 1.62 V, 110 C | at most 120 ns | 105.1 ns | extracted |
| Residue amplifier closed-loop gain | 4.05 to 4.17 | 4.132 to 4.154 | extracted |
| Phase margins in unity-gain reset, differential and common mode | at least 60 deg | 90.8 deg and 81.7 deg, the lower over three corners | extracted |
| OTA tail Vds in reset | at least 0.15 V | 0.22 V at ss | extracted |
| OTA offset left at the stage-2 input, 20 draws at tt | 3 sigma within 7.5 mV | -4.70 mV | extracted |
| Stage-2 comparator offset on the held top plates, 20 draws at tt | sigma at most 2.5 mV | 1.43 mV | extracted |

The measurement resolves a quarter of a half-LSB count, so one two-cycle calibration leaves
its residual within the noiseless 1.85% of the sweep plus the measurement noise. With the
model's noise terms, the 1000 two-cycle calibrations of each draw at ss spread with a sigma
of 0.50% to 1.08% and reach -3.61% to +3.87%, and up to 1.3% of them pass 2.5%. Eight
pairs (CAL_AVG) keep every one of the 20,000 within 2.5%. The measurement noise a code, 0.43
to 0.47 mV at ss (model, estimate from .noise), stays above the plan's 0.4 mV line and is
listed in signoff/pending.

The four planted faults are caught: the 8-unit calibration group wired as 4 (cal_step),
15 feedback units on one side of the amplifier (amp_gain), a majority vote taking 2 of 5
(logic_bench) and, in signoff/cdac2.toml, one unit of the 2-unit calibration group left
unconnected in the layout (LVS). The drawn cdac2 takes 17,028 um2.

``make crossings`` ran the blocks' benches at the crossings of the operating range on the
same circuits (doc/crossings.rst), and every row was met there. The largest count error of
a crossing beyond the three corners was -0.34 at fast transistors, 1.62 V and 110 C with low
passives, which is now a row, and the kick bench's worst was +0.16 at ss, 1.62 V, 110 C.

## CI time

The clean-clone run of commit 1e24416 above took 79.6 minutes on 8 cores and 434
core-minutes of CPU (user 430.5 and sys 3.6 minutes under `time`). make crossings ran beside
it for its first 35 minutes. This is far above the 60 core-minutes that CI should cost, and
on a machine with 2 cores it would take over three hours, past CI's 120-minute limit. The 46
calibration runs alone are about 260 core-minutes: they must run at reltol 1e-4 (doc/design_notes.rst,
"Count error of a whole count at ff, 1.62 V, 110 C"), 5.7 minutes each, and the rows that
they feed need 20 draws at tt and 20 at ff. The four cold-start converter runs take about 45
and the model's 20 draws about 70. A clean-clone CI of commit 196ad0d, with 7.6 us
calibration decks and the flow run twice, took 406 core-minutes on another machine of this
kind.

Each bench's CPU time a run, user plus sys under `time` for single `signoff sim` runs on this
machine while other simulations ran beside them, is below. Machines of this kind differ by
four times or more, so these are a guide to the share of each bench, not a bound.

| Bench | Simulated | CPU a run | Runs in CI |
|---|---|---|---|
| calibration (reltol 1e-4) | 3.1 us | 5.7 min | tt, ss, ff, ss at 110 C, ff at 1.62 V, 20 draws at tt and 20 at ff |
| calibration_avg (two pairs) | 5.1 us | about 10 min | 1 |
| converter (cold start) | 10.6 us | 11.3 min | 4 |
| model (five block decks, then the model) | | 3.6 min | 20 draws at ss |
| agreement (test-mode deck, then four block decks) | 2.7 us and the blocks | about 4 min | 3 |
| kick | 24 comparisons | 3 min | 1 |
| power (core and routed controller decks, side by side) | 4.25 us and 1.2 us | | 1 |
| amplifier | 1.15 us | 39 s | 4, and 3 with the planted fault |
| cmp_inplace | 12 comparisons | 36 s | 20 draws |
| offset | 0.58 us | 9 s | 20 draws |
| calstep | 2.4 us | 13 s | 3, 3 more in cdac2.toml, and 3 with the planted fault |
| logic (two builds, Icarus and Verilator) | | 1.3 to 1.9 min | 1, and 1 with the planted fault |
| flow (OpenROAD, 2 threads, in the build) | | 9 min of wall time | 1 |


## Use

| Target | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=110` | the whole converter on transistors in ngspice, calibration included, converting eight DC inputs |
| `make layout` | draws cdac2 with gdstk into build/layout/, then `signoff run signoff/cdac2.toml`: Magic and KLayout DRC, netgen LVS, extraction and the calstep bench on the extracted array at three corners |
| `make crossings` | the blocks' shortest benches at the crossings of the operating range, written to doc/crossings.rst, misses included |
| `make calibration-draws DRAWS=60` | a longer mismatch run of the calibration bench at tt, outside CI |
| `make cal-steps`, `make caltable` | calstep at tt on the extracted array into rtl/cdac2_steps.txt, and the controller's delta-to-code table from it |
| `make tables` | sweeps the gm/ID, switch and gate-delay tables in tables/ |
| `make testmode CORNER=ff` | the test mode on transistors: raises TEST, reads the delta (half-LSB counts with the quarter on DOUT[7]) and the mapped calibration code from the pins, then applies a forced code and shows that CAL keeps the mapped one |
| `make model CORNER=ss` | the Python model over 20 mismatch draws (DRAWS=N), each with its block simulations at the corner, then the worst and median SNDR, DNL, INL and residual gain error, with the spread of 1000 noisy calibrations in each mode |
| `make sweep CORNER=ss` | after `make model`, the residual gain error against r from 1.05 to 1.25 from the blocks of the first draw: noiseless at the worse of every rounding of D+ and D-, and the spread of 1000 noisy calibrations in the two-cycle and the averaged mode |
| `make flow` | the controller through the kit's stock OpenROAD flow (sky130hd) into build/flow, with its violations and its slack at the slow and fast corners |
| `make rtl`, `make gl` | the controller for co-simulation (build/rtl/sigstep_ctrl.vvp, and for benches that start from a settled operating point sigstep_ctrl_settled.vvp with no warm-up and sigstep_ctrl_settled_pairs2.vvp with two pairs in an averaged run), and the routed controller as a SPICE netlist with its wiring capacitance, for the power bench |
| `make ctrl-bench` | the controller against its reference model in Icarus and Verilator, and the reset test |
| `make plots RUN=build/signoff/sigstep LABEL=...` | the datasheet's plots from one run's output |
| `make test` | what CI runs: the unit tests, then `signoff run` on every configuration in signoff/ |

`make sim` and `make testmode` take the corners tt, ss and ff, and VDD and TEMP within the
specified 1.62 to 1.98 V and 0 to 110 C. `make model` takes a corner. Anything else is
refused before a simulation starts. The layout
script refuses a missing kit or an unknown option with a one-line error before it writes.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines
(`signoff help`). CI builds everything from source and runs `signoff run` on both
configurations in signoff/: sigstep.toml, of kind models, which includes the locked limits
in signoff/sigstep.limits.toml and simulates cdac2 extracted from its layout, and
cdac2.toml, of kind analog, which includes signoff/cdac2.limits.toml and holds the drawn
cdac2 to zero DRC errors, an LVS match and its calibration steps. The last line of each
run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
failed stands in signoff/pending, the list of what is not met or not built yet, which CI
prints after the runs. signoff/comparator.limits.toml and signoff/ota.limits.toml hold the
rows of the comparator and the amplifier once they are drawn. No configuration includes them
yet, and signoff compares them with the locked copies all the same.

The calibration, averaged-calibration, test-mode and power decks start from the circuit's
DC operating point and run a controller built with no warm-up conversions
(build/rtl/sigstep_ctrl_settled.vvp, and sigstep_ctrl_settled_pairs2.vvp with two pairs in
an averaged run, both made by `make rtl`). The product's controller, with its four warm-up
conversions, runs in the converter bench, which starts from discharged capacitors. The flow
bench judges the block that the build routed (`flow/run.py --built`) and fails if any of the
flow's inputs is newer than it.

gdstk, NumPy and pytest are installed from PyPI by .ci/run, and matplotlib (install it with
pip) is needed for `make plots` only. Magic, netgen, KLayout, ngspice, Icarus Verilog, Verilator, Yosys,
OpenROAD and the OpenROAD flow scripts (under $FLOW_HOME) come with the design machines.

The power bench simulates the controller as the flow routed it. scripts/gl_spice.py turns
the flow's final Verilog into a SPICE netlist of the kit's cells, in the port order of the
cells' SPICE subcircuits, and adds each net's capacitance from the flow's SPEF. Yosys's
own write_spice takes the pin order from the Verilog cell models, which differs from the
kit's SPICE subcircuits, so it does not serve here. Magic's extraction of the routed GDS
would carry the wiring too, but has not been tried.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the core netlist and the co-simulated controller |
| layout/ | cdac2's layout script (gdstk) and the KLayout script of its picture (`make picture`) |
| rtl/ | the controller in SystemVerilog, its calibration table and the table's generator |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | the benches' post-processing, the power and logic commands, the crossings run and the plots |
| model/ | the Python model of errors and noise, its block decks, the agreement command and the r sweep |
| flow/ | the controller's OpenROAD flow: configuration, SDC and the script that runs and times it |
| tables/ | gm/ID, switch and delay tables, generated by tables/sweep.py |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes, the crossings table and the cdac2 picture |
