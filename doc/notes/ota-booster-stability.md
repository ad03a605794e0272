# OTA: stability of the gain-boost loops

Each of the four cascodes has its own booster loop, closed through the cascode gate (gate_n, gate_p, pgate_n,
pgate_p). A booster whose loop rings, or whose doublet sits below the main loop's closed-loop bandwidth, leaves
a slow tail in the phi2 settling that the mid-phi2 sense does not see and the end-of-phi2 residue does. We
therefore measure each booster loop with the main loop closed in its phi2 network.

## Method

The booster bench (command bench measure.booster_bench) reads the ota subcircuit from the netlist that it is
given, following .include lines, and writes a copy named ota_probe for each loop. In the copy the cascode's
gate terminal is moved to a new net (for example gate_n_cascode), and a 0 V source joins it to the booster's
output. A 0 A current source on the booster side is the only other addition. Both are at zero in DC, so the
operating point is that of the product cell, and the copy is made again from the current netlist in every run.

The deck includes the corner header, the netlist, the probe copy and the phi2 network of the stability bench
(Cs, Cf, the flip switch, the next-stage and sense loads, the CMFB and the DC servos). The stability bench's
break sources at the OTA outputs stay at zero, so the main loop is closed. The loop gain comes from
Middlebrook's double injection at the 0 V source, swept from 10 kHz to 30 GHz at 40 points a decade, at tail
codes 0 and 15 in the 10-bit and the monitor mode.

The margin is the angle between T and -1 where |T| crosses 1, and the worst crossing is kept. The phase is not
unwrapped from DC, because in the monitor mode at code 0 the bench's servos turn the PMOS loop's phase by a
full cycle below its crossing (with both servo resistors 100 times larger the crossing moved by less than
0.2 degrees). The bench exits non-zero when ngspice fails or |T| never falls through 1.

| Figure | Meaning |
|---|---|
| pm_NET_MODE_codeN_deg | phase margin of the loop at NET (mode 10b or mon, code 0 or 15) |
| ugf_NET_MODE_codeN_mhz | frequency at which that loop gain falls through 1 |
| pm_nmos_deg, pm_pmos_deg | worst of the gate_n and gate_p loops, and of the pgate_n and pgate_p loops |
| pm_min_deg | worst of all sixteen |
| ugf_min_mhz | lowest unity-gain frequency of all sixteen |

`make booster-pm` runs the bench at tt, ss_hot, ss_cold and ff_cold with a header and netlist of its own.

## What failed

Every loop was short of the 60 degrees that the project requires, the NMOS loops by up to 25 degrees (35.1
degrees at ss 0 C and ff 0 C, 10-bit mode, code 15, crossing near 550 MHz). The full table of the old cell is
kept under Results. A current step into gate_n in a scratch deck at tt, code 15, overshot by nearly 100 % and
rang at about 600 MHz.

## Cause

Three things set the margin, found by splitting the loop gain into its stages in scratch AC decks at tt.

- The mirror's sense node. XBD1 carries about 5.7 uA at code 15 (67 uS) and sees the gates of the 4:1 mirror,
  which put its pole near 550 MHz, at the NMOS loop's crossing. The PMOS booster's psense node is the same
  case at about 600 MHz.
- The bias lines. In the bench one side is driven alone, so the booster output swings against a quiet twin.
  gate_n couples through the gate-drain capacitance of the sink cascode XBC1 into vbnc, which is the gate of
  the sensing device XBG1, and pgate_n couples through the 50 um pull-up cascode XPC1 into vbpc, the gate of
  XPG1. Both paths feed back with the wrong sign. At 10 MHz vbpc moved 1.7 times as much as load_n, which
  makes the PMOS loop's phase dip near its DC corner. Holding vbnc with a large scratch capacitor added 5
  degrees to the NMOS loop with 200 fF on its gate, and feeding XPC1's gate through an ideal low-pass added 5
  to 6 degrees to the PMOS loop.
- The crossing itself. The common-gate devices run in weak inversion, so a booster's unity gain is close to
  its sink current over n UT and the gate capacitance. A lower crossing bought with gate capacitance is
  therefore a lower slew rate of the cascode gate by the same factor (see the note "OTA: slew-limited boosters
  left a slow settling tail").

## Attempts

Three attempts were made, all on the schematic. The margins are the worst of the loop family at code 15 in the
10-bit mode unless stated.

1. Gate capacitance alone, then with narrower mirrors, in a scratch copy of the cell (an earlier scratch copy
   with the mirrors at L = 0.2 um and 100 fF had reached 58.3 degrees at ff 0 C and lost 2.3 dB of A0 at ss
   85 C). 100 fF and 200 fF of cap_cmim on gate_n gave 50.0 and 58.0 degrees at tt, with the PMOS loops
   unchanged at 56.2 degrees. Halving the NMOS booster mirror's widths at L = 0.3 um added 6 degrees, and a
   quarter-width PMOS booster mirror brought the PMOS loops from 56.2 to 61.4 degrees at tt. A PMOS booster
   mirror at L = 0.13 um gave 65 degrees, but its decks' operating point failed at ss 0 C, so it was not kept.
2. Cascode gates of the booster output branches on their own nodes, fed from vbnc and vbpc through a
   0.15 um / 10 um PMOS held on. With 150 fF on the NMOS gates and the narrower mirrors, the worst loops at tt
   reached 65.5 degrees (NMOS) and 66.5 degrees (PMOS). With XPK1 and XPK2 on the filtered node the two sides
   of the ota_gain deck's A0 disagreed by up to 17 dB (the DC sweep's derivative became noisy), and the
   booster decks' operating point at ss 0 C failed, so it was dropped.
3. The change below, which is in the cell.

## Fix

- XBD1 and XBD2 1 um / 0.3 um, XBM1 and XBM2 4 um / 0.3 um (half the old widths). The length stays at 0.3 um,
  because XBM1's output resistance sets the NMOS booster's gain.
- Two 100 fF cap_cmim (8.16 um square) from each of gate_n and gate_p to vss, which bring the NMOS crossing
  at code 15 from about 550 MHz to about 200 MHz.
- XPD1 and XPD2 0.55 um / 0.3 um, XPM1 and XPM2 2 um / 0.3 um. The PMOS mirror's output is cascoded by XPK1,
  so its width costs little gain. 0.55 um rather than a quarter (0.5 um) keeps the PMOS cascode's Vds at
  ss 85 C, where 0.5 um had cost it 4.5 mV.

## Results

All figures are from the schematic, made by `make booster-pm` at the corner in each column, before the change
(commit 9a4523e) and after it (commit eb97591). The two sides of every pair agree to 0.01 degree, so one line
stands for both.

| Loop and case | tt | ss 85 C | ss 0 C | ff 0 C |
|---|---|---|---|---|
| NMOS, 10-bit, code 0 | 70.5 deg, 20 MHz (46.8) | 71.8 deg, 17 MHz (46.3) | 70.8 deg, 22 MHz (45.1) | 69.1 deg, 23 MHz (46.6) |
| NMOS, 10-bit, code 15 | 64.0 deg, 192 MHz (35.9) | 67.0 deg, 164 MHz (36.4) | 65.2 deg, 194 MHz (35.0) | 61.1 deg, 221 MHz (35.1) |
| NMOS, monitor, code 0 | 74.2 deg, 1.3 MHz (51.7) | 74.5 deg, 1.2 MHz (50.6) | 74.0 deg, 1.5 MHz (50.2) | 73.5 deg, 1.5 MHz (51.9) |
| NMOS, monitor, code 15 | 70.3 deg, 21 MHz (46.4) | 71.6 deg, 18 MHz (45.9) | 70.6 deg, 22 MHz (44.8) | 68.8 deg, 24 MHz (46.3) |
| PMOS, 10-bit, code 0 | 66.1 deg, 28 MHz (58.8) | 64.1 deg, 26 MHz (58.0) | 63.6 deg, 31 MHz (60.0) | 68.8 deg, 28 MHz (59.6) |
| PMOS, 10-bit, code 15 | 62.8 deg, 300 MHz (56.2) | 64.5 deg, 264 MHz (58.3) | 63.2 deg, 322 MHz (54.9) | 62.8 deg, 329 MHz (55.1) |
| PMOS, monitor, code 0 | 66.6 deg, 1.9 MHz (58.0) | 63.2 deg, 1.9 MHz (56.2) | 63.5 deg, 2.2 MHz (59.4) | 71.7 deg, 1.7 MHz (60.4) |
| PMOS, monitor, code 15 | 66.4 deg, 29 MHz (59.2) | 64.4 deg, 27 MHz (58.4) | 63.9 deg, 32 MHz (60.3) | 69.0 deg, 29 MHz (59.9) |
| pm_min_deg | 62.8 (35.9) | 63.2 (36.4) | 63.2 (35.0) | 61.1 (35.1) |

The figure in brackets is the margin before the change. `signoff sim signoff/lazmdac.toml booster --corner
ss_cold --samples 0` gave the same 63.24 degrees at ss 0 C.

The rest of the OTA, before and after, on the schematic:

| Figure | Run | tt | ss 85 C | ss 0 C | ff 0 C |
|---|---|---|---|---|---|
| A0, code 15, vocm 0.6 V | `make ota-gain` | | 66.6 / 65.7 dB | 70.2 / 69.6 dB | |
| Worst Vds - Vdsat, code 15, vocm 0.6 V | `make ota-gain` | | 22.5 / 23.4 mV | 36.9 / 31.2 mV | |
| Worst A0 of codes 0 and 15, vocm 0.575 V and 0.625 V | `make ota-gain-cm` | 66.8 / 67.5 dB | 65.3 / 64.6 dB | 69.4 / 68.9 dB | 63.8 / 65.4 dB |
| pm_diff, worst of the four cases | `signoff sim ... stability --corner C --samples 0` | 78.6 / 81.3 deg | 78.5 / 81.2 deg | 77.0 / 79.2 deg | 77.4 / 80.6 deg |
| pm_cm, worst of the four cases | same | 78.0 / 80.9 deg | 71.2 / 73.6 deg | 70.3 / 70.2 deg | 80.2 / 82.8 deg |

The figures before the change in the stability rows are those of the clean-clone CI run that the datasheet
quoted. A scratch run of bench/stability.sp on the old cell at ss 0 C gave the same 77.0 and 70.3 degrees.
pm_cm at ss 0 C is 0.1 degree lower than before. The datasheet's A0 and Vds rows at tt and ff 0 C come from the
same ota_gain deck run at those corners in a scratch folder.

## Settling in the stage

The short stage deck (`python3 -m measure.cycle --corner C --codes N`, the 10-bit mode with the default wake
and inputs, run with ngspice and read by `python3 -m measure.cycle_post`) was run on the old and the new cell
at tt and ss 0 C, codes 15 and 0. The table gives the differential output at the strobe in the middle of phi2
and at the end of phi2, in mV, from the schematic.

| Corner, code, period | Before, mid / end | After, mid / end |
|---|---|---|
| tt, 15, input 0.396 V | 391.2 / 391.2 | 390.7 / 391.2 |
| tt, 15, input 0.11 V | 219.8 / 219.7 | 219.5 / 219.7 |
| tt, 15, tested step (worst of four) | 399.6 / 399.5 | 399.3 / 399.0 |
| ss 0 C, 15, input 0.396 V | 389.7 / 392.1 | 387.8 / 392.2 |
| ss 0 C, 15, input -0.396 V | -388.9 / -391.1 | -387.6 / -391.8 |
| ss 0 C, 15, input 0.11 V | 218.1 / 219.6 | 218.0 / 220.1 |
| ss 0 C, 15, tested step (worst of four) | 396.5 / 401.4 | 397.2 / 400.6 |

At code 15 the end-of-phi2 residues of the inputs move by 0.7 mV at most, and the mid-phi2 values lag by up to
1.9 mV more than before (0.24 % of the 0.8 V full scale), which is the slower slew of the NMOS cascode gates.
The full-scale tested steps end 0.4 mV to 0.8 mV lower. Code 0 does not settle in the 10-bit period before or
after the change (mid-phi2 and end-of-phi2 values differ by 60 mV to 200 mV in both runs), and its end-of-phi2
residues moved by up to 42 mV in either direction, so the deck says nothing about code 0 beyond that.

The same deck at tt, code 9, the lowest code that passed the search before, shows what the slower slew costs
the search. The mid-phi2 value of the full-scale tested steps fell from 370.5 mV to 358.9 mV at worst,
below the sense threshold of 360 mV, while the end-of-phi2 value stayed at 400 mV.

## Stage bench at tt

`signoff sim signoff/lazmdac.toml stage --corner tt --samples 0` on the schematic, before (commit 9a4523e, run
in a scratch export) and after (commit eb97591):

| Figure | Limit | Before | After |
|---|---|---|---|
| function_errors | 0 | 0 | 0 |
| Calibrated code, 10-bit / monitor mode | | 10 / 9 | 11 / 9 |
| cal_clocks | 64 | 56.63 | 56.63 |
| residue_error_40m_pct | 0.4 % FS | 0.255 | 0.232 |
| residue_error_2m5_pct | 0.4 % FS | 0.123 | 0.111 |
| power_40m_mw | 0.6 mW | 0.272 | 0.312 |
| power_2m5_uw | 60 uW | 15.6 | 15.6 |
| tested_cm_error_40m_mv, 2m5_mv | 25 mV | 20.7, 22.8 | 16.2, 20.6 |

Every figure is within its limit, but the 10-bit search now ends one code higher at tt, because code 9's
tested step no longer passes the mid-phi2 sense (the stage converts with the lowest passing code plus one), and
the stage draws 40 uW (15 %) more at 40 MS/s. The residues and the common-mode errors improved. The other
corners and the mismatch samples were not rerun.

## Open points

- The search's code at tt rose by one in the 10-bit mode, and with it the power at 40 MS/s. A larger sink
  current in the NMOS boosters would give back the slew, at its own cost in current, and was not tried.
- The input pair's Vds margin at ss 0 C, code 15, fell from 36.9 mV to 31.2 mV, because the narrower NMOS
  mirror draws a little more current through XBG1 and lowers the pair's drain. A diode of 0.8 um restores it
  (38.1 mV) but costs 3 degrees at ff 0 C, so it was not taken.
- The operating point of the booster and stability decks at ss 1.08 V is fragile. With changes that do not
  move the DC solution at all (for example one 200 fF gate capacitor against two of 100 fF), one or
  another of the sixteen booster decks or the monitor-mode code 15 case of bench/stability.sp failed at
  ss 0 C or ss 85 C with gmin and source stepping both failing, while seeding any one group of nodes (bias,
  OTA or the top level) with a neighbouring solution converged. The cell as committed converged in every
  run listed here, including `make booster-pm` without the [spice] options, but the decks need a sturdier
  operating point before the next change to the core. The booster decks now take a full seed solved in
  the same run (design note "Booster bench: operating point of the loop decks").
- The coupling of the booster outputs into vbnc and vbpc is still there. Attempt 2 shows what it is worth, 5 to
  6 degrees on each family, if a way is found to feed the output cascodes' gates that keeps the operating
  point and the DC sweeps clean.
- The gate capacitors slow the NMOS cascode gates' slew by about three times. The settling check above covers
  codes 0 and 15 at tt and ss 0 C and code 9 at tt only, not ss 85 C, ff 0 C or mismatch.
