# sigstep

sigstep is a 10-bit, 1 MS/s two-step SAR analog-to-digital converter in SKY130 for on-die
voltage and temperature telemetry. A 6-bit first stage samples on the top plate of a MIM
capacitor DAC, a folded-cascode amplifier passes four times its residue to a split
second-stage DAC, and a second SAR resolves the rest with one bit of overlap. The converter
measures its own inter-stage gain in two conversion cycles and trims the second-stage
reference with a 4-bit capacitor array, so the tester needs no code histogram. A production
test mode reads the measurement out.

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

## Results

Figures from `bash .ci/run` on a clean clone (`make test`, which runs `signoff run
signoff/sigstep.toml`), 2026-12-20, every block
simulated from its schematic netlist with estimated wire loads, kit cells from their
extracted layouts. No layout of sigstep's own is drawn yet, so no figure comes from an
extracted layout, and the Python model is not built yet.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 110 C) | Source |
|---|---|---|---|---|---|
| Residual gain error after calibration | within 2.5% | +0.24% (delta 74, code 8) | -0.05% (73, 7) | +0.98% (75, 9) | schematic |
| Residual gain error, 20 mismatch draws | within 2.5% | -1.89% to +2.39% | | | schematic |
| Calibration step, 15 steps | 1.5% to 3.0% | 1.71% to 2.32% | 1.76% to 2.39% | 1.65% to 2.26% | schematic |
| Residue amplifier settling to 0.5% | at most 120 ns | 91.7 ns | 106.8 ns | 92.8 ns | schematic |
| Differential phase margin, lower of amplify and reset | at least 60 deg | 84.8 deg | 87.1 deg | 82.9 deg | schematic |
| Common-mode phase margin, lower of amplify and reset | at least 60 deg | 76.2 deg | 79.6 deg | 75.6 deg | schematic |
| OTA tail Vds in reset | at least 0.15 V | 0.47 V | 0.20 V | 0.87 V | schematic |
| Code error after calibration, four DC inputs | within 1.0 LSB (tt), 1.5 LSB | -0.26 to +0.27 LSB | -0.33 to +0.25 LSB | -0.35 to +0.33 LSB | schematic |
| Conversion offset before trim (reported) | none | -0.48 LSB | -0.46 LSB | -0.51 LSB | schematic |
| Power at 1 MS/s, analog and logic | at most 250 uW | 191.8 uW (analog 143.6, gate-level controller 48.2) | | | schematic |
| SNDR, DNL, agreement with the model | 57 dB, 0.7 LSB, 2 counts | not built | | | model |
| Controller bench, reset test, flow and slack | no failure, no negative slack | not built | | | |

Rows not met or not built are listed in signoff/pending. The CPU time of each bench at
one corner, from the same run (8 cores, one thread a run), is below. The 20 mismatch draws
of the calibration bench dominate, and the signoff run took 27 minutes, about 180
core-minutes. Reference charge is drawn from the bench and reported apart (0.3 uW).

| Bench | Simulated time | CPU time a run | Runs |
|---|---|---|---|
| calibration | 7.6 us | 5.6 min | 3 corners and 20 draws |
| converter | 10.6 us | 8.8 min | 3 |
| power (core and gate-level controller decks, run side by side) | 3.6 us and 1.2 us | 6.3 min | 1 |
| amplifier | 1.15 us | 2.0 min | 3 |
| calstep | 2.4 us | 40 s | 3, and 3 more with the planted fault |
| stability | ac | 12 s | 3 |

## Use

| Target | What it does |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=110` | the whole converter on transistors in ngspice, calibration included, converting eight DC inputs |
| `make layout` | draws cdac2 with gdstk into build/layout/, then `signoff run signoff/cdac2.toml`: Magic and KLayout DRC, netgen LVS, extraction and the calstep bench on the extracted array at three corners |
| `make crossings` | the blocks' shortest benches at the crossings of the operating range, written to doc/crossings.rst, misses included |
| `make calibration-draws DRAWS=60` | a longer mismatch run of the calibration bench at tt, outside CI |
| `make cal-steps`, `make caltable` | calstep at tt on the extracted array into rtl/cdac2_steps.txt, and the controller's delta-to-code table from it |
| `make tables` | sweeps the gm/ID, switch and gate-delay tables in tables/ |
| `make rtl`, `make gl` | the controller for co-simulation, and its gate-level SPICE netlist |
| `make test` | what CI runs: the unit tests, then `signoff run` on every configuration in signoff/ |
| `make model`, `make testmode` | not built yet: each stops with a message, and signoff/pending lists it |

`make sim` takes the corners tt, ss and ff, and VDD and TEMP within the specified 1.62 to
1.98 V and 0 to 110 C. Anything else is refused before a simulation starts. The layout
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

gdstk is installed from PyPI by .ci/run. Magic, netgen, KLayout, ngspice, Icarus Verilog
and Yosys come with the design machines.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the core netlist and the co-simulated controller |
| layout/ | cdac2's layout script (gdstk) and the KLayout script of its picture (`make picture`) |
| rtl/ | the controller in SystemVerilog, its calibration table and the table's generator |
| benches/ | ngspice decks of the sign-off benches |
| scripts/ | the benches' post-processing, the power command and the crossings run |
| tables/ | gm/ID, switch and delay tables, generated by tables/sweep.py |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet, design review, design notes, the crossings table and the cdac2 picture |
