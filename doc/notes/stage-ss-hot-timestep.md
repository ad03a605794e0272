# Stage: the transient stops at ss 1.08 V 85 C

## What failed

At ss, 1.08 V, 85 C the stage bench stopped at 1.21 us with "timestep too small" (time step 6e-21 s, no node
named), so the corner gave no stage figure. The stop was the same with rshunt = 1e12 ohm on every node. The
waveform up to the stop put it in period 45 of the 10-bit segment, the second tested period of the fourth
search step, about 0.7 ns after the sense comparator's strobe. The outputs were then at 0.43 V and 0.81 V,
settled, and the preceding tested periods of that step ran normally.

Mismatch sample 10 at tt stopped at the same place (1.21 us), and sample 5 at 17.97 us, in the tick-3 strobe
of a tested period of the monitor-mode search (period 39 of that segment). The search bench's deck at ss_hot,
which is the stage deck without the mode change, stopped at the same instant. tt, ss 1.08 V 0 C and
ff 1.32 V 0 C ran to the end with the same netlist and options (method gear, reltol 1e-3, xtrtol 7).

## What was found

- The stage deck run only to 1.25 us at ss_hot shows the stop in 5 minutes, at 1.21041 us. The fourth step
  tests code 10, after codes 7 (failed), 11 (passed) and 9 (failed).
- The inverter cell's StrongARM was regenerating slowly when the run stopped: 0.65 ns after clk its inputs
  sat at 0.39 V and 0.44 V and its outputs at 0.96 V and 0.82 V. The header was still on, so the loop
  through the active latch had not acted yet.
- The differential sense runs through the same instant at ss_hot, each latch deciding within 0.24 ns of
  clk, but it failed every code there, because the sense autozero stored part of the next stage's sampling
  share as the preset.

The cause, the fix and the short-deck runs are in the design note "Sense: the autozero stored the next
stage's share, and the stop at ss 85 C".

## Results

With the differential sense (second stage at 9 times the reference) and the reset from l_ph1, the stage
bench runs to its end at ss_hot and still meets its rows at tt (`signoff sim signoff/lazmdac.toml stage
--corner ss_hot --samples 0` and the same at tt, schematic, run in parallel, about 20 minutes each). With
the second stage at 8 times the two runs gave the same figures to the digits shown.

| Figure | tt | ss 1.08 V 85 C | Limit |
|---|---|---|---|
| function errors | 0 | 0 | 0 |
| residue error at 40 MS/s | 0.247 % FS | 0.271 % FS | 0.4 % FS |
| residue error at 2.5 MS/s | 0.119 % FS | 0.249 % FS | 0.4 % FS |
| calibration time | 56.63 clocks | 56.63 clocks | 64 |
| power at 40 MS/s | 0.272 mW | 0.267 mW | 0.6 mW |
| power at 2.5 MS/s | 15.6 uW | 13.4 uW | 60 uW |
| tested common-mode error, 10-bit / monitor | 20.8 / 23.5 mV | 91.1 / 20.9 mV | 25 mV |
| calibrated code, 10-bit / monitor | 10 / 9 | 11 / 9 | |

The search bench at ss_hot now runs to its end as well (`signoff sim signoff/lazmdac.toml search --corner
ss_hot --samples 0`, schematic, second stage at 8 times, not rerun at 9 times): the search finds code 10,
the sweep's lowest passing code is 10, and code 0 fails.

The 91.1 mV at ss_hot is the second tested period of the code-7 step. The short deck with the inverter
sense showed the same common mode there (0.696 V at that strobe), so it belongs to the common-mode loop and
not to the sense. Mismatch samples 5 and 10, ss_cold and ff_cold have not been rerun with the new sense.
