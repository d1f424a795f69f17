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

Figures from `bash .ci/run` on a clean clone of commit 571ad07 (`make test`, which runs
`signoff run` on signoff/cdac2.toml and signoff/sigstep.toml), 2026-12-21. Both
configurations end SIGNOFF PASS. "Extracted" means cdac2 extracted from its layout with the
other blocks from their schematics, "routed" the controller as the OpenROAD flow routed it,
and "model" the Python model on block simulations made at the corner in the same run. The
datasheet (doc/datasheet.rst) has every figure and the curves.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 110 C) | Source |
|---|---|---|---|---|---|
| Residual gain error after calibration | within 2.5% | -0.28% (delta 73, code 7) | +0.50% (71, 5) | +1.77% (75, 8) | extracted |
| Residual gain error, 20 mismatch draws | within 2.5% | -0.49% to -0.10% | | | extracted |
| Calibration step, 15 steps (cal_step, cal_step_drawn) | 1.5% to 3.0% | 1.77% to 2.76% | 1.83% to 2.80% | 1.68% to 2.71% | extracted |
| cdac2 DRC (Magic, KLayout) and LVS | no error, match | pass | | | layout |
| Residue amplifier settling to 0.5% | at most 120 ns | 72.3 ns | 84.5 ns | 72.9 ns | extracted |
| Differential phase margin, lower of amplify and reset | at least 60 deg | 89.5 deg | 95.3 deg | 87.4 deg | extracted |
| Common-mode phase margin, lower of amplify and reset | at least 60 deg | 73.2 deg | 76.3 deg | 72.8 deg | extracted |
| SNDR after calibration, 20 draws | at least 57 dB (59 dB stretch) | | 60.03 dB worst, 60.88 dB median | | model |
| DNL after calibration, 20 draws | within 0.7 LSB | | -0.38 to +0.44 LSB | | model |
| Delta code, model less transistors | within 2 counts | 0 | 0 | +2 | model, extracted |
| Code error after calibration, four DC inputs | within 1.0 LSB (tt), 1.5 LSB | -0.52 to +0.61 LSB | -0.55 to +0.59 LSB | -0.55 to +0.21 LSB | extracted |
| Conversion offset before trim (reported) | none | -0.54 LSB | -0.52 LSB | -0.32 LSB | extracted |
| Power at 1 MS/s, analog and logic | at most 250 uW | 241.8 uW (analog 181.7, controller 56.1, clock 4.0) | | | extracted, routed |
| Controller against its reference model, Icarus and Verilator | no failure | 0 of 1,239,474 checks | | | RTL |
| Unknown outputs after reset, Icarus | none | 0 | | | RTL |
| Controller through the OpenROAD flow: violations, setup and hold slack at the slow and fast corners, 5% derate | 0, at least 0 ns | 0, 2.24 ns, 0.12 ns | | | routed |

The project's own rows, from the same run:

| Row | Limit | Figure | Source |
|---|---|---|---|
| Residual gain error at ss, 1.62 V, 110 C | within 2.5% | +0.14% (delta 71, code 5) | extracted |
| Code error with inputs past each end of full scale, ss, 1.62 V, 110 C | within 1.5 LSB | -0.57 to +0.57 LSB | extracted |
| Settling at ss, 1.62 V, 110 C | at most 120 ns | 105.6 ns | extracted |
| Residue amplifier closed-loop gain | 4.05 to 4.17 | 4.132 to 4.155 | extracted |
| Phase margins in unity-gain reset, differential and common mode | at least 60 deg | 90.8 deg and 81.7 deg, the lower over three corners | extracted |
| OTA tail Vds in reset | at least 0.15 V | 0.22 V at ss | extracted |
| OTA offset left at the stage-2 input, 20 draws at tt | 3 sigma within 7.5 mV | -4.73 mV | extracted |
| Stage-2 comparator offset on the held top plates, 20 draws at tt | sigma at most 2.5 mV | 2.10 mV | extracted |

The four planted faults are caught: the 8-unit calibration group wired as 4 (cal_step),
15 feedback units on one side of the amplifier (amp_gain), a majority vote taking 2 of 5
(logic_bench) and, in signoff/cdac2.toml, one unit of the 2-unit calibration group left
unconnected in the layout (LVS). The open item is the measurement noise a code, estimated
above the plan's 0.4 mV line and carried by the model into the spread of the calibration
(signoff/pending). The drawn cdac2 takes 16,218 um2.

``make crossings`` ran the blocks' benches at the crossings of the operating range on the
same circuits, and every row was met there (doc/crossings.rst). The closest were the
residual gain error at slow transistors with low passives and 110 C (+2.43%) and the
amplifier's gain there (4.1699 against 4.17).

The whole CI run took 16 minutes on 8 cores, about 91 core-minutes. Each bench's time a
run, from file times (one thread a run, eight runs side by side), is below.

| Bench | Simulated | Time a run | Runs |
|---|---|---|---|
| calibration | 7.6 us | 77 s | 4 operating points and 20 draws |
| converter | 10.6 us | 2.6 min | 4 |
| power (core and routed controller decks, side by side) | 8.6 us and 1.2 us | 3.8 min | 1 |
| agreement (test-mode deck, then the model's block decks) | 7.05 us and the blocks | 2.4 min | 3 |
| model (five block decks, then the model) | | 54 s | 20 draws at ss |
| flow (OpenROAD, 2 threads) | | 2.5 min | 1 |
| amplifier | 1.15 us | 39 s | 4, and 3 with the planted fault |
| logic (Icarus and Verilator) | | 18 s | 1, and 1 with the planted fault |
| calstep | 2.4 us | 14 s | 3, 3 more in cdac2.toml, and 3 with the planted fault |
| offset, cmp_inplace | | 12 s, 7 s | 20 draws each |
| stability | ac | 3 s | 3 |

## Use

| Target | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=110` | the whole converter on transistors in ngspice, calibration included, converting eight DC inputs |
| `make layout` | draws cdac2 with gdstk into build/layout/, then `signoff run signoff/cdac2.toml`: Magic and KLayout DRC, netgen LVS, extraction and the calstep bench on the extracted array at three corners |
| `make crossings` | the blocks' shortest benches at the crossings of the operating range, written to doc/crossings.rst, misses included |
| `make calibration-draws DRAWS=60` | a longer mismatch run of the calibration bench at tt, outside CI |
| `make cal-steps`, `make caltable` | calstep at tt on the extracted array into rtl/cdac2_steps.txt, and the controller's delta-to-code table from it |
| `make tables` | sweeps the gm/ID, switch and gate-delay tables in tables/ |
| `make testmode CORNER=ff` | the test mode on transistors: raises TEST, reads the offset-free delta code and the mapped calibration code from the pins, then applies a forced code and shows that CAL keeps the mapped one |
| `make model CORNER=ss` | the Python model over 20 mismatch draws (DRAWS=N), each with its block simulations at the corner, then the worst and median SNDR, DNL, INL and residual gain error |
| `make sweep CORNER=ss` | after `make model`, the residual gain error against r from 1.05 to 1.25, with and without noise, from the blocks of the first draw |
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
prints after the runs.

gdstk, NumPy and pytest are installed from PyPI by .ci/run, and matplotlib is needed for
`make plots` only. Magic, netgen, KLayout, ngspice, Icarus Verilog, Verilator, Yosys,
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
