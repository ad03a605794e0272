# lazmdac datasheet

lazmdac is a 1.5-bit flip-around MDAC stage on IHP SG13G2 with two input pairs and two operating modes. In the
10-bit mode it samples the stage-2 residue at 40 MS/s. In the monitor mode it samples the sensor at 2.5 MS/s with
every bias current divided by 16. The stage derives its own phases from a clock at four times the sample rate,
and after power-up and after every mode change it searches for the lowest amplifier tail code that settles.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V | sg13_lv supply |
| inp_res, inn_res | in | 0.6 V ± 0.2 V | stage-2 residue, sampled in the 10-bit mode |
| inp_sen, inn_sen | in | 0.6 V ± 0.2 V | sensor, sampled in the monitor mode |
| vrefp, vrefn, vcm | in | 0.8 V, 0.4 V, 0.6 V | references from an off-stage buffer |
| ibias | in | 10 µA into the pin | bias current |
| clk4x | in | CMOS | four times the sample rate (160 MHz or 10 MHz) |
| mode | in | CMOS | 0 for the 10-bit mode, 1 for the monitor mode |
| pd | in | CMOS | 1 powers the stage down and resets the logic |
| sync | in | CMOS | a rising edge loads tick 0; tie low to run free from the pd release |
| outp, outn | out | 0.6 V ± 0.2 V | residue into the next stage's sampling capacitors |
| d1, d0 | out | CMOS | sub-ADC code, 00, 01, 10 for D = -1, 0, +1 |
| code3 to code0 | out | CMOS | calibrated tail code |
| done | out | CMOS | 1 once a code has passed calibration |
| sweep | in | CMOS | test: 1 at power-up sweeps every code; tie to vss |
| sel1, sel0 | in | CMOS | test: picks the nibble of the observe bus; tie to vss |
| obs3 to obs0 | out | CMOS | test: search result before margin (sel = 0), or the sweep's pass map a nibble at a time |

Full scale (FS) is 0.8 V differential peak to peak. The residue is `2 Vin - D Vref` with Vref = vrefp - vrefn.

## Timing

A sample period is four ticks of clk4x. Ticks 0 and 1 are phi1, in which the selected pair is sampled on Cs and
Cf and the outputs are reset to vcm. The top-plate switch opens first (phi1e, at the clk4x edge that starts
tick 2), and the sub-ADC comparators decide just after it, while the input switches still hold the bottom
plates. Ticks 2 and 3 are phi2, in which Cf flips onto the output and the residue settles.

| Event | Clock edge |
|---|---|
| first tick 0 after pd falls | third rising clk4x edge after pd falls |
| tick 0 loaded by sync | second rising edge after the edge that samples a rising sync |
| tick 0 after a mode change | second rising edge after the edge that samples the new mode |
| d changes | the rising edge that starts tick 3, with the decision of the phi1 just ended, held until the next tick 3 |
| input must be valid | from the start of tick 0 until about 0.5 ns after the edge that starts tick 2 |
| next stage holds the residue | a few gate delays after the edge that ends tick 3 |

A stage's input is valid only during the previous stage's phi2, so neighbouring stages must run in opposite
phases. The converter drives the syncs of neighbouring stages two ticks apart. sync is taken through the same
two registers as the pd release, so a sync sampled on the first edge after pd falls moves no phase, and the
benches assert it there. sync is ignored while pd is high. A sync that lands on tick 0 changes nothing. A sync
that moves the phase drops done and restarts the calibration, whose 64 clocks then count from it, so a tested
cycle is never cut short and no conversion runs in a shortened phi2. A stage that found no passing code stays
stopped whatever sync does.

done rises 56.5 to 56.75 sample periods after pd falls, after a mode change or after a sync that moves the phase,
when a code passes (controller bench).

## Calibration

After a 16-period wake at the top code, the logic tests a code in 8 periods: 4 let the bias settle and 4 are
tested cycles. A tested cycle presets the outputs to -Vref, samples +Vref and forces D = +1, so phi2 makes a
full-scale step, and the sense comparator checks at mid-phi2 that the residue has passed Vref - 5 % FS. The
mirrored cycle checks the negative step. Four binary steps find the lowest passing code L, a fifth test
checks min(L + 1, 15), and the stage converts with that code, or with L if only L passed. If no code passes,
done stays low and the stage stops until pd or mode changes.

## Stage results

The stage converts in both modes on the schematic at all four corners. The search finds a code, done rises
56.6 periods after pd or the mode change, and every decision of the step sequence is within its limits. The
residue misses the specification's 0.4 % FS at ff 1.32 V 0 C in both modes and at tt in the monitor mode. The
figures below are from the run of .ci/run on a clean clone of commit 3b69b48 on 22 December 2026, on the
schematic, and are the same as those of the clean-clone run of commit 64a9ecd. The README's results table
gives every row of that run with its worst corner.

The residue error is taken at the stage's own outputs (outp - outn), read from that run's saved waveforms
0.1 ns before the next stage starts to open. The benches' next-stage model is a top-plate sampler whose own
switch charge adds about 0.8 % of the residue, and the rows of the replica give what that model holds.

| Figure | tt | ss 1.08 V 85 C | ss 1.08 V 0 C | ff 1.32 V 0 C | Limit |
|---|---|---|---|---|---|
| Calibrated code, 10-bit mode | 10 | 11 | 11 | 9 | |
| Calibrated code, monitor mode | 9 | 9 | 9 | 8 | |
| Worst residue error, 40 MS/s | 0.222 % FS | 0.083 % FS | 0.073 % FS | 0.459 % FS | 0.4 % FS |
| Worst residue error, 2.5 MS/s | 0.441 % FS | 0.157 % FS | 0.090 % FS | 0.747 % FS | 0.4 % FS |
| Worst residue error held by the next-stage replica, 40 MS/s | 0.176 % FS | 0.273 % FS | 0.244 % FS | 0.087 % FS | |
| Worst residue error held by the next-stage replica, 2.5 MS/s | 0.090 % FS | 0.204 % FS | 0.272 % FS | 0.305 % FS | |
| Worst phi2 common-mode error of the tested periods, 10-bit mode | 16.9 mV | 22.1 mV | 16.7 mV | 20.4 mV | 25 mV (project) |
| Worst phi2 common-mode error of the tested periods, monitor mode | 22.6 mV | 21.0 mV | 23.5 mV | 29.1 mV | 25 mV (project) |
| Feedthrough, 10-bit mode | -136.5 dBFS | -133.6 dBFS | -135.0 dBFS | -137.2 dBFS | -48 dBFS |
| Feedthrough, monitor mode | -124.2 dBFS | -121.8 dBFS | -123.2 dBFS | -124.6 dBFS | -48 dBFS |

Supply power after calibration at tt is 0.270 mW at 40 MS/s and 15.5 uW at 2.5 MS/s, without the logic's
power, with ibias sourced by the bench. Over the 10 mismatch samples at tt the replica holds a residue error
of at most 0.237 % FS at 40 MS/s, and at 2.5 MS/s 0.087 % FS to 0.272 % FS in nine samples and 0.554 % FS in
sample 9. At the stage's own outputs samples 5 and 9 give 0.209 % FS and 0.206 % FS at 40 MS/s, and
0.455 % FS and 0.391 % FS at 2.5 MS/s. The other samples were not read at the outputs.

The residue fails because the comparators strobe before the top-plate switches have opened, so part of their
kickback stays in the sampled charge. The replica's own error cancels most of that kick at tt and not at the
other corners. `signoff` judges the held residue, which stays within 0.4 % FS at every corner, and passes both
residue rows. This is the open item top_plate_strobe_race (design note "Bootstrap: the top-plate release races
the comparator strobe").

The specification sets the 40 MS/s residue, the feedthrough and the phase margins on the extracted core. Of
these only the differential phase margin runs on it, on the core alone (pm_diff_core, in the layout section).
The feedthrough figures and the common-mode phase margin are from the schematic, and the stage is not run on
the extracted core for them. The whole stage bench on the extracted core of the layout of commit 655713f,
before the CMFB's tracks were shielded, gave a residue error of 16.2 % FS and 5 function errors in the 10-bit
mode at ss 1.08 V 0 C. On the extracted core of the present layout the short stage deck at that corner holds
+0.355 V and -0.358 V for inputs of ±0.396 V, where ±0.392 V is due. This is the open item stage_on_drawn_core
(design notes "Layout: the drawn core's wiring took the boost from the flip and short gates" and "CMFB: the
drawn wiring moved the output common mode").

In the same run the booster bench's deck for the pgate_p loop at ss 1.08 V 0 C found no operating point
at trtol 7. The bench now solves a seed for each loop deck in the same run (design note "Booster bench:
operating point of the loop decks"), and single runs at the four corners (commit 332f5a2, schematic) give
62.8°, 63.3°, 63.3° and 61.1° at tt, ss 1.08 V 85 C, ss 1.08 V 0 C and ff 1.32 V 0 C. The feedthrough benches ran at every corner once the truncation tolerance went back to 7, since in the
run of 64a9ecd feedthrough_10b at ss 1.08 V 85 C and feedthrough_8b at ss 1.08 V 0 C stopped with "timestep
too small" (design note "Feedthrough benches: the transient stopped at the ss corners"). The phi2 common
mode of the monitor mode misses the project's 25 mV at ff 1.32 V 0 C, because the next stage's opening kick
reaches the CMFB before its sense switches open (design note "CMFB: the next stage's opening kick sets the
monitor-mode common mode"). Mismatch sample 9 misses at 2.5 MS/s on the residue after the over-range input
(design note "Stage: monitor-mode residue after an input past full scale").

The feedthrough benches drive the analog stage from bench sources at the logic's timing, with no calibration
cycles, first at the top tail code and then at code 0, and each copy has its own reference network. Both
copies see the same edges, so the figure is the disconnected pair's feedthrough alone.

## Block results

Every figure in this section is from the schematic (kit devices with their junction areas, estimated wire
loads, no mismatch unless stated), run by the bench named beside it.

| Block | Figure | tt | ss 1.08 V 0 C | ss 1.08 V 85 C | ff 1.32 V 0 C | Bench |
|---|---|---|---|---|---|---|
| OTA | A0 at outputs of 0.40 V and 0.80 V, code 15 | 69.6 dB | 69.6 dB | 65.7 dB | 70.2 dB | `make ota-gain`, bench/ota_gain.sp |
| OTA | worst Vds - Vdsat (Vdsat = 2 Id/gm), code 15 | 13.1 mV | 31.2 mV | 23.4 mV | -17.4 mV | bench/ota_gain.sp |
| OTA | differential phase margin, worst of codes 0 and 15 in both modes (`signoff sim ... stability --corner C --samples 0`) | 81.3° | 79.2° | 81.2° | 80.6° | bench/stability.sp |
| CMFB | common-mode phase margin, same cases and runs | 80.9° | 70.2° | 73.6° | 82.8° | bench/stability.sp |
| Bias | tail at codes 0, 7 and 15 (10-bit mode) | 16.1, 60.2, 258 µA | 15.5, 57.4, 248 µA | 15.9, 58.5, 249 µA | 16.6, 63.2, 270 µA | `make bias-code`, bench/bias_code.sp |
| Bias | monitor-mode division of the tail | 15.5 | 15.7 | 14.9 | 15.5 | bench/bias_code.sp |
| Bootstrap | on-resistance of a 4 µm switch at 0.35 V, 0.6 V and 0.85 V | 213 to 259 Ω | 288, 332, 384 Ω | | | `make switch-ron`, bench/switch_ron.sp |
| Comparator | threshold (ideal 100 mV) | 95.5 mV | 105.5 mV | 94.2 mV | 94.1 mV | `make comparator-decision`, bench/comparator_decision.sp |
| OTA | A0 at outputs of 0.40 V and 0.80 V, codes 0 / 15, output common mode 0.575 V (0.625 V) | 71.9 / 67.5 dB (75.2 / 70.7 dB) | 75.9 / 68.9 dB (77.0 / 70.0 dB) | 68.2 / 64.6 dB (72.4 / 66.2 dB) | 72.4 / 65.4 dB (76.8 / 72.7 dB) | `make ota-gain-cm`, bench/ota_gain.sp |
| OTA | gain-boost loop phase margin, worst of the four loops, codes 0 and 15, both modes | 62.8° | 63.2° | 63.2° | 61.1° | `make booster-pm`, measure/booster_bench.py |
| Comparator | decision time at 1 mV overdrive, latch cleared in phi1e | 0.367 ns | 0.762 ns | 0.613 ns | 0.240 ns | bench/comparator_decision.sp |
| Sense | threshold, plain steps, both polarities alike (ideal 360 mV) | 359.3 mV | 357.3 mV (8 times) | 358.8 mV | 359.3 mV (8 times) | `make sense-threshold`, bench/sense_threshold.sp |
| Sense | threshold with the common mode moved by -50 mV / +50 mV during the step | 361.5 / 362.0 mV | 359.2 / 360.4 mV (8 times) | 361.2 / 361.6 mV | 361.2 / 361.4 mV (8 times) | bench/sense_threshold.sp |
| Sense | preamplifier time constant (63 %) | 0.134 ns | 0.130 ns (8 times) | 0.126 ns | 0.110 ns (8 times) | `make sense-preamp`, bench/sense_preamp.sp |

The sense is the differential cell, its second stage at 9 times the reference current. Figures marked
"8 times" come from its runs before that stage's current was raised (design note "Sense: a differential
preamplifier ahead of the latch"). The tt threshold of the comparator varies with mismatch by 5.7 mV sigma
over 5 seeds (bench/comparator_decision.sp). The sense offset is 1.51 mV sigma, mean -0.20 mV and largest
3.00 mV over 30 seeds at tt (`make sense-offset`).

### Checks asked for by the reviews

| Check | Result | Run |
|---|---|---|
| OTA offset at ss 1.08 V 85 C: code 14 with 9 mV (3 sigma) forced in series with one input device, each polarity | all 8 tested periods pass, and those of code 15 too | `signoff sim signoff/lazmdac.toml offset --corner ss_hot --samples 0` (project row ota_offset_ss_hot) |
| Feedthrough of the 10-bit mode at tt with and without the cross dummies | -137.1 dBFS with, -136.9 dBFS without | `make feedthrough-dummies`, with the 12-period wake and 12 samples used before the record was shortened |
| On-resistance of a bootstrapped 4 um switch on the extracted bootstrap, 0.35 V to 0.85 V | 450 ohm worst, at ss 1.08 V 85 C | `signoff run signoff/core.toml` (project row bootstrap_ron, at most 1 kohm) |

All three are from the schematic except the last, which is from the extracted bootstrap. The 9 mV covers
the input pair's mismatch (1.9 mV sigma from the kit's 3.9 mV um per device on 64 um by 0.13 um) and the
loads' share (0.45 mV sigma at the input). With and without the dummies the feedthrough is far below the
-60 dBFS stretch bar, so the bench does not resolve their share.

Three block targets of the lazmdac architecture (section Blocks) are missed and stay open:

- The OTA's Vdsat is 100 mV to 115 mV at 85 C against 75 mV. The weak-inversion floor 2nkT/q is 76 mV to 78 mV
  there, so no size reaches the target. The headroom margin is 23.4 mV at ss 85 C and 31.2 mV at ss 0 C
  against 35 mV, after three recorded attempts (design note "OTA: headroom at ss 85 C misses 35 mV") and the
  booster change (design note "OTA: stability of the gain-boost loops").
- The comparator decides in 0.76 ns at ss 1.08 V 0 C against 0.5 ns (0.79 ns before its latch was cleared in phi1e), after three recorded attempts
  (design note "Comparator: decision time at ss, 1.08 V, 0 C"). phi1 of the input switches and the sub-DAC wait for both
  decisions, so a late decision delays the start of settling and never picks a wrong reference.
- The bootstrap's small enable-logic nodes overshoot vdd + 50 mV by 45 mV to 100 mV for up to 110 ps an edge.
  No device on a boosted node does (design note "Bootstrap: edge overshoot on the enable logic").

## Crossings

The block benches, the booster bench and the short stage deck were run once at four crossings outside the
locked corners: ss devices at 1.08 V and 0 C with typical capacitors, ff devices at 1.08 V and 85 C with
best-case capacitors, and at 1.2 V and 27 C ss devices with best-case capacitors and ff devices with
worst-case capacitors. Every figure is from the schematic, run by `python3 -m measure.crossings --jobs 2` on
22 December 2026 on commit c7c87d2, in 17 min 43 s.

| Figure | ss 1.08 V 0 C, cap typ | ff 1.08 V 85 C, cap bcs | ss 1.2 V 27 C, cap bcs | ff 1.2 V 27 C, cap wcs |
|---|---|---|---|---|
| Bootstrapped switch, largest on-resistance | 702 Ω | 605 Ω | 537 Ω | 442 Ω |
| Comparator threshold (ideal 100 mV) | 105.5 mV | 88.6 mV | 100.7 mV | 91.9 mV |
| Comparator decision time at 1 mV overdrive | 0.759 ns | 0.326 ns | 0.505 ns | 0.279 ns |
| Sense threshold, plain / common mode -50 mV / +50 mV (ideal 360 mV) | 357.6 / 359.6 / 360.8 mV | 358.8 / 360.6 / 360.5 mV | 359.6 / 362.4 / 365.0 mV | 359.5 / 361.3 / 361.5 mV |
| OTA A0 at outputs of 0.40 V and 0.80 V, code 15 | 69.6 dB | 65.1 dB | 71.4 dB | 69.1 dB |
| OTA worst Vds - Vdsat, code 15 | 31.2 mV | -17.0 mV | 31.0 mV | -3.4 mV |
| Bias, monitor-mode division at code 0 / code 15 | 15.7 / 15.7 | 10.0 / 14.0 | 15.7 / 15.6 | 14.6 / 15.5 |
| Bias and OTA supply current with pd high | 0.46 nA | 148 nA | 0.81 nA | 15.3 nA |
| Differential / common-mode phase margin, OTA deck | 78.9° / 70.9° | no figure at code 0, 10-bit mode | 80.3° / 78.4° | 81.8° / 82.7° |
| Differential phase margin, core deck | no figure (operating point) | 83.4° | 81.6° | 83.3° |
| Gain-boost loop phase margin | no figure (operating point) | no figure | 62.4° | 63.5° |
| Sub-DAC wait, failures / largest residue error | 0 / 0.79 % FS | 0 / 1.01 % FS | 0 / 0.83 % FS | 0 / 0.91 % FS |
| Short stage deck, tested periods passing at code 15 / code 9 | 4 / 3 | 3 / 1 | 4 / 4 | 3 / 4 |
| Short stage deck, tested phi2 common-mode error | 22.7 mV | 29.0 mV | 15.5 mV | 19.1 mV |
| Short stage deck, residue error held by the next-stage replica at ±0.396 V (decision ±1) | +1.7 / -1.9 mV | +2.3 / -2.4 mV | +1.8 / -1.9 mV | +0.1 / -0.2 mV |
| Short stage deck, residue error held by the next-stage replica at ±0.11 V (decision 0) | +0.8 / -0.7 mV | +1.5 / -1.5 mV | +0.6 / -0.8 mV | +0.6 / -0.6 mV |

The pd-high current comes from the bias bench, which holds only the bias and the OTA. The drivers,
comparators, sense, switches and bootstraps are not in it. The short stage deck runs the 10-bit mode at codes
15 and 9 after a 16-period wake, with the bench's own phases, and its residue errors include the stage's
static offset. The sub-DAC wait bench's residue error
is taken against the bench comparator's threshold, not the stage's (design note "Comparator: the threshold
in the stage is not the bench threshold").

What the crossings found, and what stays open:

- The operating point fails in three decks: the core deck in the monitor mode at code 15 at ss 1.08 V 0 C
  with typical capacitors, the OTA deck at code 0 in the 10-bit mode at ff 1.08 V 85 C (the loop gain never
  crosses 0 dB, so the operating point found is not the amplifier's), and the booster bench at both 1.08 V
  crossings. The booster bench now solves its own seed in each run and finds its point at all four
  crossings (63.7°, 64.4°, 62.4° and 63.5°, `python3 -m measure.crossings --only booster`, commit 332f5a2).
  The other two decks still start from seeds taken at tt, which is the open item booster_operating_point.
- At ff 1.08 V 85 C the OTA's headroom is 17 mV short at code 15, as at ff 1.32 V 0 C, and leakage raises
  the monitor-mode tail at code 0 to a tenth of the 10-bit tail rather than a sixteenth. The tested phi2
  common mode is 29.0 mV off, over the project's 25 mV, as in the monitor mode at ff 1.32 V 0 C.
- In both ff crossings the first tested period after the wake reads not settled with 0.400 V at the strobe,
  and the three after it pass. This is not traced. The product's search tests code 7 first, and at the four
  locked corners the search bench's sweep agrees with the search, so the first period changed no result
  there.
- Code 9 passes 1 of 4 tested periods at ff 1.08 V 85 C, with 0.356 V to 0.359 V at the strobe against a
  threshold near 0.359 V, so the search would take a higher code there. This is the calibration working.

## Layout

The core is drawn by a klayout.db script from the kit's PCells, one transistor or capacitor at a time, with
the sizes and nets read from the blocks' SPICE files (`make layout` writes build/gds/core.gds and
build/gds/bootstrap.gds). The bootstrap is a cell of its own, placed twelve times in the core and written to a
GDS of its own for the sense. Every port of the core is a labelled pin on its Metal4 spine in the top cell.

The devices stand in rows. Each row has a Metal3 channel below it for the gates and one above it for the other
terminals, and a net that meets more than one channel, or a port, is joined on a Metal4 spine near the middle
of its pins. The items of a row stand with their tops in line, and one empty track separates each channel from
the next. From the bottom the rows are:

| Row | Holds |
|---|---|
| 1 | the twelve bootstraps, P side on the left |
| 2 | the PMOS and NMOS switches of each side, mirrored, with the CMFB sense and 1 pF vcmi capacitors between them |
| 3 | each side's Cs and Cf units in S F F S order between two dummy units with both plates on vss, the two arrays mirrored about the top-plate switches |
| 4 | the OTA's NMOS: each input device in four parts, interdigitated ABBA BAAB between the halves of the tail, with the cascodes and boosters of each side mirrored outside |
| 5 | the OTA's PMOS loads, cascodes and boosters, mirrored |

The summing nodes appear only in the channel above the capacitors and at the input pair's gates. The summing,
sampling and Cf-plate nets and the four input lines are quiet nets: no other track runs beside one (no other
within two tracks of a summing node), and other spines keep 3 um from its spine. The twelve boosted switch gates are
kept clear in the same way, one track on each side, because every femtofarad on such a gate takes from its boost.
The CMFB's sense node vcmfb and the sense capacitors' bottom plates run between two vss tracks, since any charge
coupled into them in phi2 moves the output common mode. A device added to a block's SPICE is drawn at the end of its kind's row, so
a change of the OTA's sizes or an added capacitor needs no edit of the script.

| Figure | Value |
|---|---|
| Core, bounding box | 153.6 um x 161.1 um, 24 745 um² |
| Bootstrap cell, bounding box | 11.8 um x 48.8 um, 576 um² |
| DRC errors, kit's KLayout deck | 0 (core and bootstrap) |
| LVS, Magic extraction and netgen | match (core and bootstrap) |
| Extracted wiring capacitance of the core | 2.22 pF |
| sum_p / sum_n wiring capacitance | 25.7 / 26.2 fF, none of it to an input line and at most 0.01 fF to an output |
| Summing node to samp and to the Cf plate, P side / N side | 3.11 and 2.37 fF / 2.61 and 2.31 fF |
| Input line to samp_p and samp_n, residue pair | inp_res 1.02 and 2.10 fF, inn_res 0.95 and 2.01 fF |
| Input line to samp_p and samp_n, sensor pair | inp_sen 1.39 and 2.34 fF, inn_sen 0.66 and 3.28 fF |
| Flip / output short gate wiring capacitance | 24.4 / 23.8 fF, 4.2 fF of it between the two |
| vcmfb / botp / botn wiring capacitance | 97.9 / 16.6 / 27.2 fF, 12.8 fF of it to nets other than the supplies, vbpl, the outputs and one another |
| Bootstrap's top / gate / bottom wiring capacitance | 9.6 / 8.1 / 22.9 fF (1.9 fF of it between gate and bottom) |

The summing node's coupling to samp adds to Cs and that to the Cf plate adds to Cf, so the wiring makes Cs/Cf
0.37 % larger than drawn on the P side and 0.15 % on the N side, about 0.18 % and 0.07 % of stage gain.

Every figure in the table is from the extracted layout. The core's come from `signoff run signoff/core.toml`
and `signoff extract signoff/core.toml core`, the bootstrap's from the same commands on a configuration that
lists the bootstrap alone. A net's figure adds the capacitors of the extracted netlist on that net, and a
coupling holds wiring only, since the switches' own capacitances are in their models.

The differential phase margin of the extracted core in phi2 (core_stability, worst of tail codes 0 and 15
in both modes) is at least 79.0°. The core's schematic, which has had no estimated wire loads since the core
was drawn, is not run by this bench.

| pm_diff_core | tt | ss 1.08 V 85 C | ss 1.08 V 0 C | ff 1.32 V 0 C |
|---|---|---|---|---|
| Extracted core | 80.2° | 80.5° | 79.0° | 79.3° |

These figures are from `signoff run signoff/core.toml` on 22 December 2026, with the bootstrap's gate node kept
clear inside its cell (design note "Layout: the drawn core's wiring took the boost from the flip and short
gates") and the CMFB's sense node and bottom plates between vss tracks (design note "CMFB: the drawn wiring
moved the output common mode"), which also gave bootstrap_ron 450 ohm worst at ss 1.08 V 85 C. The plot in doc/core_layout.png is made from
the GDS by `make layout-png`.

## Circuit

| Block | Content |
|---|---|
| Input network | a bootstrapped NMOS switch from each pair to each side's sampling node, and for every input line an always-off copy of its switch to the opposite side, so the disconnected pair couples in as common mode |
| MDAC | Cs = Cf = 200 fF a side (two 100 fF cap_cmim units each), bottom-plate sampling, sub-DAC to vrefp, vrefn or vcm |
| OTA | fully differential telescopic cascode, NMOS input, one-device tail, gain-boosted cascodes |
| CMFB | switched capacitor, one 37.5 fF sense capacitor a side on the outputs, its bottom plate at vbpl in phi1 and on vcmfb in phi2, so the load gates hold the balance point between phases |
| Bias | cascode mirror from ibias, 15-unit geometric tail DAC from 16 µA to 256 µA (1 µA to 16 µA in the monitor mode) |
| Bootstrap | constant-Vgs gate generator for the input, Cf sampling, output-short and sub-DAC (vcm and vrefn) switches. The top-plate and flip switches take their boosted gate from vcm, because a bootstrap draws charge from its input terminal. The CMFB's switches are transmission gates. The calibration presets and the switches to vrefp are plain devices |
| Comparators | two StrongARM comparators at ±Vref/4, a third with a capacitive threshold at Vref - 5 % FS for settling |
| Drivers | non-overlapping phases, switch enables and sub-DAC selection from the comparator latches |
| Logic | SystemVerilog controller, simulated with the transistors through d_cosim and Verilator |
