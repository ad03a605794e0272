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

From the run of .ci/run on a clean clone of commit d7c74ea on 22 December 2026 with an empty HOME (`make
test`, which runs `signoff run signoff/core.toml` and then `signoff run signoff/lazmdac.toml`), which ended
SIGNOFF PASS for the core and SIGNOFF OPEN for the stage, every failure on the list of open items. Its stage
figures are the same, to every digit shown, as those of the clean-clone runs of commits 3b69b48 and 64a9ecd
before it, whose spice files it shares. Every stage figure is from the schematic unless it is named as from the
extracted core. The drawn core is judged on its own extraction by signoff/core.toml (pm_diff_core and
bootstrap_ron), while the stage's configuration still simulates the core's schematic (open item
stage_on_drawn_core). The model, the logic's own bench and its flow are not built.

The stage benches judge the residue that their next-stage model holds. That model is a top-plate sampler, and
its own switch charge adds about 0.8 % of the residue. The residue rows below give the stage's own
differential output at the instant the next stage samples it, read from the saved waveforms of the clean-clone
run of 3b69b48 (design note "Bootstrap: the top-plate release races the comparator strobe", section "The
stage's own output against the held residue"). There residue_40m fails at ff 1.32 V 0 C and residue_2m5 at tt
and ff 1.32 V 0 C, because the comparator strobe races the top-plate release and part of the comparator
kickback stays in the sampled charge (open item top_plate_strobe_race). The model's error cancels most of that
kick at tt only. `signoff` judges the held residue, which stays within 0.4 % FS at every corner, and passes
both rows.

The specification sets residue_40m, feedthrough_10b, feedthrough_8b, pm_diff and pm_cm on the extracted core,
and function on the whole stage at every corner. The whole stage bench was run once on the extracted core of
the layout of 655713f, before the CMFB's tracks were shielded, and in the 10-bit mode at ss 1.08 V 0 C it gave
a residue error of 16.2 % FS and 5 function errors. On the extracted core of the present layout the short
stage deck at that corner still holds +0.355 V and -0.358 V for inputs of ±0.396 V, where ±0.392 V is due
(design notes "Layout: the drawn core's wiring took the boost from the flip and short gates" and "CMFB: the
drawn wiring moved the output common mode").

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: stage bench failures at tt | 0 | 0 | tt | met |
| function: stage bench failures at every corner | 0 | 0 on the schematic, 5 on the extracted core of 655713f | ss_cold, 10-bit mode, extracted core | fails on the extracted core (stage_on_drawn_core) |
| calibration_time: sample clocks to done | 64 | 56.63 | every corner | met |
| residue_40m | 0.4 % FS | 0.459 % FS at the stage's outputs, schematic (0.273 % FS held by the next-stage model); 16.2 % FS on the extracted core of 655713f at ss_cold | ff_cold (schematic), ss_cold (extracted core) | fails (top_plate_strobe_race, stage_on_drawn_core) |
| residue_40m_mismatch (10 samples at tt) | 0.4 % FS | 0.237 % FS held by the next-stage model; at the stage's outputs 0.209 % FS and 0.206 % FS in samples 5 and 9, the other samples not read | tt | met on the held residue |
| residue_2m5 | 0.4 % FS | 0.747 % FS at the stage's outputs, schematic (0.305 % FS held by the next-stage model) | ff_cold | fails (top_plate_strobe_race) |
| residue_2m5_mismatch (10 samples at tt) | 0.4 % FS | 0.554 % FS held by the next-stage model (0.087 % FS to 0.272 % FS in the other samples); at the stage's outputs 0.455 % FS in sample 5 and 0.391 % FS in sample 9, the other samples not read | samples 9 and 5 | pending |
| power_40m at tt | 0.6 mW | 0.270 mW | tt | met |
| power_2m5 at tt (stretch) | 60 µW | 15.5 µW | tt | met |
| bias_open: rises of done with ibias open | 0 | 0 | every corner | met |
| feedthrough_10b (and its -60 dBFS stretch row) | -48 dBFS | -133.6 dBFS, schematic | ss_hot | met on the schematic, not run on the extracted core |
| feedthrough_8b (and its -60 dBFS stretch row) | -48 dBFS | -121.8 dBFS, schematic | ss_hot | met on the schematic, not run on the extracted core |
| pm_diff | 60° | 79.2° on the schematic, 79.0° on the extracted core (pm_diff_core) | ss_cold | met |
| pm_cm | 45° | 69.9°, schematic | ss_cold | met on the schematic, not run on the extracted core |
| search: search result against the sweep | 1 code | 0 | every corner | met |
| logic_reset: unknown outputs after reset | 0 | 0 | no corner | met |
| pm_diff_core (core configuration, extracted core) | 60° | 79.0° | ss_cold | met |
| bootstrap_ron (project, core configuration, extracted bootstrap) | 1 kΩ | 450 Ω (576 Ω at ss_cold in the CI run, before the bootstrap cell kept its gate node clear) | ss_hot | met |
| booster_pm (project): gain-boost loop margin | 60° | 61.1° | ff_cold | met |
| ota_offset_ss_hot (project): tested periods failing with 9 mV at the OTA input | 0 | 0 | ss_hot | met |
| phi2_cm_40m (project): tested common-mode error, 10-bit mode | 25 mV | 22.1 mV | ss_hot | met |
| phi2_cm_2m5 (project): tested common-mode error, monitor mode | 25 mV | 29.1 mV | ff_cold | pending |
| sweep_code0_fails (project): code 0 passing in the sweep | 0 | 0 | every corner | met |
| model_agreement, sndr_monitor, logic_bench | | not built | | pending |
| flow_setup, flow_hold, flow_route, power goal | | not built | | pending |

In the run of 64a9ecd two feedthrough runs stopped with "timestep too small" (feedthrough_10b at ss_hot
and feedthrough_8b at ss_cold). The transient's truncation tolerance has since gone back from 20 to 7 (design
note "Feedthrough benches: the transient stopped at the ss corners"), and every feedthrough run of the last
run ended. With trtol 7 the booster bench's deck for one loop at ss_cold found no operating point in the
run of 3b69b48. Each loop deck now starts from a seed that the bench solves in the same run, the closed cell with its
servo nodes held (design note "Booster bench: operating point of the loop decks"), and the run of d7c74ea
gives 62.8°, 63.3°, 63.3° and 61.1° at tt, ss_hot, ss_cold and ff_cold. The stage, search and bias_open benches hold the logic in d_cosim, for which ngspice
had cut the truncation tolerance to 1 whatever the option said. At 7 (xtrtol) a stage run took 43 % less time, but
the monitor-mode residue moved by up to 0.8 mV, so they stay at 1 (design note "Stage bench: run time of
the whole stage").

The pm_diff_core and bootstrap_ron figures are from `signoff run signoff/core.toml` on the layout of this
commit, whose bootstrap cell keeps its gate node clear (design note "Layout: the drawn core's wiring took the
boost from the flip and short gates") and whose CMFB sense node and bottom plates run between vss tracks
(design note "CMFB: the drawn wiring moved the output common mode"). The planted faults cmfb_sense_cap_decade (pm_cm falls to
34.4° at ss_hot) and spine_via_layer (LVS fails) were caught in the last CI run.

| Stage figure | tt | ss 1.08 V 85 C | ss 1.08 V 0 C | ff 1.32 V 0 C |
|---|---|---|---|---|
| Calibrated code, 10-bit / monitor | 10 / 9 | 11 / 9 | 11 / 9 | 9 / 8 |
| Residue error at the stage's outputs, 40 MS/s / 2.5 MS/s | 0.222 / 0.441 % FS | 0.083 / 0.157 % FS | 0.073 / 0.090 % FS | 0.459 / 0.747 % FS |
| Residue error held by the next-stage model, 40 MS/s / 2.5 MS/s | 0.176 / 0.090 % FS | 0.273 / 0.204 % FS | 0.244 / 0.272 % FS | 0.087 / 0.305 % FS |
| Tested phi2 common-mode error, 10-bit / monitor | 16.9 / 22.6 mV | 22.1 / 21.0 mV | 16.7 / 23.5 mV | 20.4 / 29.1 mV |
| Feedthrough, 10-bit / monitor | -136.5 / -124.2 dBFS | -133.6 / -121.8 dBFS | -135.0 / -123.2 dBFS | -137.2 / -124.6 dBFS |

## Run times

The whole of .ci/run took 78 minutes 48 seconds on the clean clone of commit d7c74ea on eight cores (504
CPU minutes), with one short stage deck beside it for about ten minutes, and 77 minutes 48 seconds on 3b69b48 (508 CPU minutes), against the 120 minutes that CI allows and the 60 that the project aims at. The clean-clone
run of 64a9ecd took 86 minutes 19 seconds with other simulations on the machine, and the project's CI took
3759 s on the same commits. `make signoff` prints the table below after the verdict, read from the run
folders' file times. From the run of d7c74ea:

| Bench | Runs | Longest run | Its corner or sample | All runs |
|---|---|---|---|---|
| stage | 14 | 1409 s | tt_sample_7 | 18308 s |
| search | 4 | 1667 s | ss_cold | 6199 s |
| bias_open | 4 | 541 s | ss_cold | 2025 s |
| feedthrough_8b | 4 | 464 s | ff_cold | 1813 s |
| feedthrough_10b | 4 | 387 s | tt | 1473 s |
| offset | 1 | 247 s | ss_hot | 247 s |
| booster | 4 | 35 s | ss_cold | 137 s |
| stability | 4 | 17 s | ss_cold | 57 s |
| core_stability (core configuration) | 4 | 52 s | ss_cold | 172 s |
| switch_ron (core configuration) | 4 | 4 s | ss_hot | 16 s |

The stage's 14 runs (4 corners and 10 mismatch samples) take most of it, because a converting stage costs
about 40 ms an accepted time point (design note "Stage bench: run time of the whole stage"), and the decks
that carry the logic run at the truncation tolerance of 1 that ngspice gives XSPICE decks.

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
