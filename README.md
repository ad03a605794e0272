# lazmdac

lazmdac is a reconfigurable 1.5-bit pipeline stage (MDAC) on IHP SG13G2, built from sg13_lv devices for a
1.08 V to 1.32 V supply and 0 C to 85 C. In the 10-bit mode it is stage 3 of a 10-bit, 40 MS/s converter and
samples the stage-2 residue. In the monitor mode the front stages are off, and it is stage 1 of an 8-bit,
2.5 MS/s path that samples the sensor directly, at a sixteenth of the current. The stage calibrates its own
amplifier bias at power-up and on every mode change. Its reconfiguration input is arranged so that the pair
which the mode disconnects reaches the amplifier only as common mode.

```
 inp_res/inn_res ──┐ input network        MDAC               OTA
 (stage-2 residue) ├─ bootstrapped ──── Cs, Cf flip-around ── telescopic, ──┬── outp/outn ──> next stage
 inp_sen/inn_sen ──┘ switches with       sub-DAC switches     SC CMFB       │
 (sensor)            cross dummies            ^                  ^ tail     │
                          │                   │ D                │          │
                          └── sub-ADC: 2 StrongARM at ±Vref/4 ───┤          │
                                                                 │          │
 ibias ──> bias: cascode mirror, 15-unit geometric tail DAC, ÷16 │  sense StrongARM, Vref − 5 % FS <┘
                                                                 │          │ settled
 clk4x, mode, pd ──> logic (SystemVerilog in d_cosim): phases, search, d, code, done
                          └──> drivers (transistors): non-overlap, switch enables, sub-DAC gates
```

The datasheet is doc/datasheet.md. The design review's findings and the runs that cover them are in
doc/design_review.rst, and doc/notes/ keeps a note on each design failure met so far.

## Results

From the run of .ci/run on a clean clone on 22 December 2026 (`signoff run signoff/lazmdac.toml`). Every
figure is from the schematic. The core was drawn after that run and is checked on its own (datasheet, section
Layout), while the stage's configuration still simulates the core's schematic. The model is not built. That run
had not finished its feedthrough_8b, search and booster benches when this table was written, so the rows
marked "single run" come from `signoff sim` at the corner named, on the same circuits with longer feedthrough
records, and the other corners of those rows stand in the CI log only.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: stage bench failures at tt | 0 | 0 | tt | met |
| function: stage bench failures at every corner | 0 | 0 at tt, ss_cold and ff_cold; no figure at ss_hot | ss_hot | pending |
| calibration_time: sample clocks to done | 64 | 56.63 | tt, ss_cold, ff_cold; no figure at ss_hot | pending |
| residue_40m | 0.4 % FS | 0.255 % FS | tt; no figure at ss_hot | pending |
| residue_40m_mismatch (10 samples at tt) | 0.4 % FS | 0.274 % FS over tt and samples 1 to 4 and 6 to 9; no figure from samples 5 and 10 | tt | pending |
| residue_2m5 | 0.4 % FS | 0.313 % FS | ss_cold; no figure at ss_hot | pending |
| residue_2m5_mismatch (10 samples at tt) | 0.4 % FS | 0.151 % FS over tt and samples 1 to 4 and 6 to 9; no figure from samples 5 and 10 | tt | pending |
| power_40m at tt | 0.6 mW | 0.272 mW (0.312 mW in a single run after the booster change) | tt | met |
| power_2m5 at tt (stretch) | 60 µW | 15.6 µW | tt | met |
| bias_open: rises of done with ibias open | 0 | 0 | every corner | met |
| feedthrough_10b (and its -60 dBFS stretch row) | -48 dBFS | -134.6 dBFS | ss_hot | met |
| feedthrough_8b (and its -60 dBFS stretch row) | -48 dBFS | -124.7 dBFS (single run) | tt | met at tt |
| pm_diff | 60° | 77.0° | ss_cold | met |
| pm_cm | 45° | 70.3° | ss_cold | met |
| search: search result against the sweep | 1 code | 0 at tt (single run: search 9, sweep 9); no figure at ss_hot | ss_hot | pending |
| logic_reset: unknown outputs after reset | 0 | 0 | no corner | met |
| booster_pm (project): gain-boost loop margin | 60° | 61.1° (single runs of `make booster-pm` after the booster change) | ff_cold | met |
| phi2_cm_40m, phi2_cm_2m5 (project): tested common-mode error | 25 mV | 26.7 mV, 34.3 mV | ff_cold | pending |
| sweep_code0_fails (project): code 0 passing in the sweep | 0 | 0 at tt (single run); no figure at ss_hot | ss_hot | pending |
| model_agreement, sndr_monitor, logic_bench | | not built | | pending |
| flow_setup, flow_hold, flow_route, power goal | | not built | | pending |

At ss 1.08 V 85 C, and in mismatch samples 5 and 10 at tt, that run's stage transient stopped with
"timestep too small" at a strobe of the inverter sense during a search, so those runs gave no stage figure.
The sense is now differential and its reset ends two gates after ph1 (design note "Sense: the autozero
stored the next stage's share, and the stop at ss 85 C"). Single runs since then (`signoff sim
signoff/lazmdac.toml stage --corner C --samples 0`, schematic) give 0 failures at tt and at ss 1.08 V 85 C,
with residue errors of 0.247 % FS and 0.119 % FS at tt and 0.271 % FS and 0.249 % FS at ss 1.08 V 85 C
(40 MS/s, 2.5 MS/s), and calibration in 56.63 clocks at both. At tt the stage calibrates to code 10 in the
10-bit mode and code 9 in the monitor mode, and at ss 1.08 V 85 C to codes 11 and 9. The search bench at
ss 1.08 V 85 C finds code 10, as its sweep does, and code 0 fails. The other corners and the mismatch
samples are not rerun with the new sense.

## Run times

Each heavy transient runs for about half an hour on a machine with eight runs in parallel, far over the
5 minutes that the plan allowed, because a converting stage costs about 40 ms an accepted time point
(design note "Stage bench: run time of the whole stage"). Single runs at tt took, with five to eight other
runs on the same eight cores (`signoff sim ... --corner tt --samples 0`, 22 December 2026):

| Bench | Run time at tt |
|---|---|
| stage (both modes, calibration and 16 samples each) | 1612 s |
| search (product search, then the sweep to the margin code) | 1819 s |
| feedthrough_10b (two copies, top code and code 0, 16 samples each) | 1035 s |
| feedthrough_8b (likewise) | 1146 s |
| bias_open | 533 s |
| booster (four loops, four cases each) | 70 s |

The stage and feedthrough records were shortened after these runs (12 samples a mode in the stage, 12 at each
code in the feedthrough benches). The run of .ci/run on a clean clone had taken 80 minutes when this was
written, with its feedthrough_8b, search and booster benches still running and other simulations
sharing the cores for part of that time, so the whole CI run is expected between 90 and 100 minutes against
the 120 that CI allows and the 60 that the project aims at. signoff takes the benches in the order of the
specification's rows, so the search bench, the longest single run at about 30 minutes, starts last. The stage's 14 runs (4 corners and 10 mismatch samples)
take most of it.

## Use

| Command | Does |
|---|---|
| `make` | builds the logic library and runs the stage bench at the typical corner, printing its figures |
| `make test` | CI's checks: the build with the layout, the logic's lint, bench and reset test, the measurement tests, `signoff run` on signoff/core.toml (the drawn core alone) and on signoff/lazmdac.toml (the stage), and the open items |
| `make layout` | draws the core and the bootstrap into build/gds/ |
| `make layout-png` | redraws the plot of the core in doc/core_layout.png |
| `make layout-check` | DRC and LVS of the core (`signoff run signoff/core.toml --only drc,lvs`) |
| `make rtl-smoke` | the controller alone in ngspice through d_cosim |
| `make stimulus` | rewrites the benches' generated sources from measure/plan.py |
| `make ota-gain`, `make ota-gain-cm` | the amplifier's A0 and headroom at ss, and A0 at both code ends with the output common mode at either edge of its 25 mV budget, at every corner |
| `make switch-ron`, `make bias-code`, `make comparator-decision`, `make sense-threshold`, `make sense-preamp`, `make sense-offset` | block benches of the review, each printing its figures |
| `make subdac-wait` | inputs 1 mV and 0.1 mV from each sub-ADC threshold after an opposite decision, at tt and ss_cold |
| `make cm-code-step` | the phi2 common mode through code steps 15 to 0 and 0 to 15 at tt, ss_hot and ff_cold |
| `make booster-pm` | the phase margin of each gain-boost loop at every corner |
| `make feedthrough-dummies` | the 10-bit feedthrough at tt with the cross dummies and with them removed from a copy of the cells |
| `make settling-codes` | the residue error at mid-phi2 and at the end of phi2 at codes 8 to 11, 10-bit mode, at every corner (short stage deck) |
| `python3 -m measure.crossings` | the block benches, the booster bench and the short stage deck at the crossings outside the locked corners, as a table |
| `python3 -m measure.cycle` | writes the short stage deck: the analog stage at the logic's timing with fixed codes, for one block's repair at one corner (`measure.cycle_post` prints its table) |

The project needs these tools on the path: ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog,
Python 3 with pytest, GNU make, KLayout 0.30, Magic and Netgen (for signoff's LVS), the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command of
this machine. `signoff` judges every row of the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one block a file: core (OTA, CMFB, MDAC, input network), bias, bootstrap, comparator, sense, drivers, and lazmdac.sp joining them with the logic |
| rtl/ | the controller and its d_cosim wrapper |
| bench/ | ngspice benches; the `*_stimulus.inc` files are generated by measure/stimulus.py |
| measure/ | the benches' timing plan and post-processing |
| signoff/ | the configuration, the specification's locked limits and the open items |
| tests/ | the measurement tests, the logic's benches, test inputs (cases) and planted faults |
| layout/ | the klayout.db script that draws the core and the bootstrap, and the one that plots the core |
| doc/ | datasheet, design review and design notes |
