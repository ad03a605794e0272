# Sense: the autozero stored the next stage's share, and the stop at ss 85 C

The sense is now the differential cell (two preamplifier stages with tails, offsets stored after each
stage, a StrongARM behind them), and its reset ends two gates after ph1 from the logic. The inverter cell
with its self-switched header is gone. Its history stays in the design notes "Sense: lag of the autozeroed
inverters" and "Sense: slow reference step at ss, 1.08 V, 0 C".

## What failed

The stage transient at ss, 1.08 V, 85 C stopped at 1.21 us with "timestep too small" (design note "Stage:
the transient stops at ss 1.08 V 85 C"). The stage deck with its own stimulus, run only to 1.25 us with the
sense's internal nodes saved, shows the same stop in 5 minutes (1.21041 us, time step 6.25e-21 s). The
search up to the stop tested codes 7 (failed), 11 (passed), 9 (failed) and 10, and the stop fell in the
second tested period of code 10 (negative step). At the last accepted point, 0.65 ns after clk rose, the
StrongARM was still regenerating slowly: its inputs, the inverter outputs, sat at 0.39 V and 0.44 V, where
the input pair barely conducts at 85 C, and its outputs had fallen only to 0.96 V and 0.82 V. The active
latch had not switched the header off yet. ngspice names no node, so the stop can be tied only to that
slow decision, just before it would have reached the header.

With the differential cell in the same deck, every decision came within 0.24 ns of clk and the run passed
1.21 us. But no tested period reported settled: the search tested codes 7, 11, 13 and 14 and all failed,
so the stage would have halted.

## Cause

The next stage's sampling switches close 0.4 ns after our tick 2 edge and put its 200 fF a side, reset to
vcm, on the outputs. In a tested period the outputs are then held only by the 1.4 kohm presets, so the share
takes the differential from +-0.40 V to +-0.23 V within 0.1 ns, at tt and at ss 85 C alike, and the presets
bring it back only to about 0.34 V before they open. The sense's reset was s_top AND cal, which ended after
the share had started at tt and at ss 85 C, so the autozero stored part of the shared level as the preset. The
tested step then looked up to 0.17 V short, and how much of it was lost depended on the corner's gate
delays.

- The differential cell read those steps as they were, so at ss 85 C no code passed.
- The inverter cell's threshold also moves with the outputs' common mode, which fell by up to 50 mV in
  the first tested steps, so its decisions carried both errors. The step at the stop landed near its
  threshold with both latch inputs low, which gave the slow regeneration.

## Fix

- The differential cell is the sense (cell `sense`), with the threshold bench of the candidate as
  bench/sense_threshold.sp and the preamplifier bench as bench/sense_preamp.sp.
- The sense reset is l_ph1 AND l_cal, so it ends two gates after ph1 falls and the autozero opens while the
  presets alone hold the outputs. The share that follows is then part of the measured step and is gone by
  the strobe.
- A delay of two more gates on s_top, tried alongside, changed nothing, since the share comes from the next
  stage at a fixed time and not from the top-plate switch.

## Results

The stage deck (bench/stage.sp and its stimulus, with the corner's models, supply and temperature) was run
to 1.25 us, 1.4 us or 1.6 us with the sense nodes saved, schematic, no mismatch, with the second stage of
the differential cell at 8 times the reference. The code is the one that the logic latches after the
margin test. Passes are counted over the four tested periods of each step.

| Deck | Corner | Codes tested (passed) | Code | Margin at the latch inputs, code found |
|---|---|---|---|---|
| inverter cell, reset from s_top | ss 1.08 V 85 C | 7, 11 (pass), 9, 10 | stopped at 1.21 us | |
| differential cell, reset from s_top | ss 1.08 V 85 C | 7, 11, 13, 14 | none (halts) | |
| differential cell, reset from s_top | tt | 7, 11 (pass), 9, 10 (pass), 11 (pass) | 11 | 6 mV to 7 mV at code 10 |
| differential cell, reset from l_ph1 | tt | 7, 11 (pass), 9 (pass), 8, 10 (pass) | 10 | 27 mV to 35 mV at code 9 |
| differential cell, reset from l_ph1 | ss 1.08 V 85 C | 7, 11 (pass), 9, 10 (pass), 11 (pass) | 11 | 9 mV to 16 mV at code 10 |

With the reset from l_ph1, rst crosses half supply 0.07 ns (tt) and 0.11 ns (ss 85 C) after l_ph1, and
the share starts 0.23 ns after l_ph1 at both corners. The NMOS halves of the autozero switches open with
rst_d, 0.17 ns and 0.26 ns after l_ph1, but at vrefp they barely conduct at ss 85 C. The PMOS halves open
one gate after rst, so by estimate (rst_b was not saved) they open about 50 ps ahead of the share at
ss 85 C, and that is the margin of this fix.

In the first tested period of the code-7 step at ss 85 C the latch inputs were still slewing through zero
at the strobe, and that period reported settled with the residue 0.2 V short. The three periods after it
failed, so the step failed as it should, but the first period after en rises is not a reliable test at
ss 85 C.

The whole stage bench with this fix and the second stage at 9 times runs to its end at ss 1.08 V 85 C and
meets its function, residue, calibration and power rows there and at tt (design note "Stage: the
transient stops at ss 1.08 V 85 C", section Results).
