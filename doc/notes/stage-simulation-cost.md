# Stage bench: run time of the whole stage

## What failed

The first whole-stage run (10-bit segment only, 104 sample periods at 40 MS/s, tt, with the drivers,
bootstraps, MDAC, input network and sub-ADC comparators as transistors and the amplifier stood in by a
controlled source) took 590 s: 39,285 time points, 3.3 Newton iterations each, 4.6 ms per iteration.
A whole stage bench at that rate takes over 20 minutes, and CI runs about 37 such runs.

## Cause

Two things set the cost. Each phase change launches a serial cascade (adc bridge, logic, dac bridge,
non-overlap chain, bootstrap sequencing, switch, charge redistribution) that needs about 115 time points,
so a period needs 300 to 400 points whatever the tolerances. Every point then evaluates every PSP device.
A time step of 50 ps given as the transient's tstep also caps the step size, which alone gives 550 points a
period (the controller deck without transistors showed it).

## Fix

- Decks give tmax explicitly (5 ns), so tstep no longer caps the step.
- reltol is 1e-3 with gear integration, which halved the points of the 300 ns bring-up run against 1e-4.
- Fewer devices: the tail bits leave the logic inverted, so one inverter restores each; the presets to
  vrefp use plain PMOS devices; the next-stage replica in the benches takes its gate drive from the bench.
- Shorter runs: 22 samples a mode in the stage bench, and the search and bias-open runs stop once their
  answer is in.

## Second landing

With both modes converting, a whole stage run took 27 to 31 minutes under eight parallel runs (tt, ss_cold,
ff_cold, schematic). A run costs about 40 ms an accepted time point, nine tenths of it in the device loads
(824 PSP devices), at about 195 points a 40 MS/s period and 280 a 2.5 MS/s period. A larger tmax (10 ns and
20 ns against 5 ns) did not shorten the monitor-mode deck, so the points come from the edges and the settling.
The records were cut where they bought nothing:

- the samples start one period after a passing calibration (58 in place of 66),
- the step sequence keeps one over-range case, and the ramp over +-1.1 Vref becomes two points at
  +-0.75 Vref, where a threshold moved into the middle of the redundancy would put the residue beyond +-Vref,
- the feedthrough records have a 12-period wake and 12 samples at each of the two codes,
- the sweep stops after the search result's margin code, unless no code up to there passes.

## Truncation tolerance

The landed CI run took 81 minutes, with ss 85 C and mismatch samples 5 and 10 stopping early. With those
runs finished and the differential sense in place it would pass 90 minutes. We therefore loosened the
local truncation tolerance (trtol) from its default of 7 to 20, in signoff's options and in the short stage
deck, and kept reltol at 1e-3. A short stage deck at tt (measure.cycle, 10-bit mode, code 10 after codes
15, two wake periods, steps of 0, +0.396 V and -0.396 V, 14 periods, schematic) compared the settings:

| trtol | Accepted points | Residue of the +0.396 V step | Largest change in a held residue |
|---|---|---|---|
| 7 | 3198 | 0.3939 V | reference |
| 20 | 2470 | 0.3939 V | 0.8 mV (a tested period's preset step) |
| 40 | 2205 | 0.3943 V | 2.1 mV |

At 20 the converted samples agree to 0.1 mV (0.01 % of full scale) and the run took 23 % less time on the
same loaded machine; at 40 the samples move by 0.4 mV, so we stopped at 20. Trapezoidal integration at the
default trtol took 19 % fewer points but moved a tested residue by 2.4 mV.

The raise never reached the whole-stage runs. ngspice lowers trtol to 1 in every deck with XSPICE 'A'
devices, and the stage, search and bias_open decks carry the logic through d_cosim, so they ran at trtol 1
before and after. The short stage deck above drives the analog stage from sources and did take the 20. The
option is back at 7, since the feedthrough benches stopped at the ss corners with 20 (design note
"Feedthrough benches: the transient stopped at the ss corners").

## Truncation tolerance of the decks with the logic

ngspice prints "Reducing trtol to 1 for xspice 'A' devices" for every deck that carries the logic, unless
xtrtol is set. We tried xtrtol 7, the analog default, for the stage, search and bias_open decks. The stage bench at tt (`signoff sim signoff/lazmdac.toml stage --corner tt --samples 0`,
schematic) ran both ways at the same time on the same machine:

| Figure at tt | trtol 1 | xtrtol 7 |
|---|---|---|
| Run time | 1346 s | 770 s |
| Residue error, 40 MS/s / 2.5 MS/s | 0.176 / 0.090 % FS | 0.189 / 0.096 % FS |
| Calibrated code, 10-bit / monitor | 10 / 9 | 10 / 9 |
| Tested phi2 common-mode error, 10-bit / monitor | 16.9 / 22.6 mV | 17.2 / 22.6 mV |
| Power, 40 MS/s / 2.5 MS/s | 0.270 mW / 15.5 uW | 0.270 mW / 15.5 uW |
| Function errors, calibration clocks | 0, 56.63 | 0, 56.63 |

At tt the residues moved by 0.1 mV at most and the run took 43 % less time. The other corners did not
agree. In the clean-clone run of .ci/run that followed (stopped once these runs were in) the residue error at
2.5 MS/s rose at every corner, and at ff 1.32 V 0 C it crossed the specification's 0.4 % FS.

| Residue error, 40 MS/s / 2.5 MS/s | trtol 1 (clean-clone CI run of commit 64a9ecd) | xtrtol 7 |
|---|---|---|
| tt | 0.176 / 0.090 % FS | 0.189 / 0.096 % FS |
| ss 1.08 V 85 C | 0.273 / 0.204 % FS | 0.274 / 0.233 % FS |
| ss 1.08 V 0 C | 0.244 / 0.272 % FS | 0.242 / 0.293 % FS |
| ff 1.32 V 0 C | 0.087 / 0.305 % FS | 0.109 / 0.408 % FS |

The monitor mode's residue moves by up to 0.8 mV with the looser tolerance, which is as large as the margin
that the row has, so the decks with the logic are back at trtol 1 and xtrtol is not set. A middle value was
not tried.

## A middle value, and where the sensitivity lies

xtrtol 3 in the stage bench (`signoff sim signoff/lazmdac.toml stage --corner C --samples 0`, schematic,
commit cc7efb4 with `set xtrtol=3` added to the spice init lines) took 14.3 min at tt and at ff 1.32 V 0 C,
against 22.4 min at trtol 1. At tt the residue errors were 0.180 / 0.091 % FS (trtol 1: 0.176 / 0.090). At
ff 1.32 V 0 C they were 0.078 / 0.348 % FS (trtol 1: 0.087 / 0.305). Both common-mode figures moved by under
0.2 mV.

The analog part alone is settled at these tolerances. The short stage deck, which drives the stage from
sources with no logic, held the same residues to 0.1 mV at trtol 7, at trtol 1 and at trtol 1 with reltol
1e-4 (`python3 -m measure.cycle --corner ff_cold --mode 8b --codes 8 --wake 10 --inputs 0.396,-0.396,0.11`,
schematic, with the option line changed). The shift therefore comes with the logic's edges, which ngspice
places by the analog steps. The design note "Bootstrap: the top-plate release races the comparator strobe"
shows a race of about 20 ps that moves the monitor-mode residue by 0.15 % FS, and an edge placed a few
picoseconds later would act the same way. We keep trtol 1 for the decks with the logic until that race is
gone.

