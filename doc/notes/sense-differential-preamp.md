# Sense: a differential preamplifier ahead of the latch

The cell below is the sense (spice/sense.sp). It was first kept beside the inverter cell as a candidate and
run only in its block benches and in one short stage deck before the common-mode loop was mended. It
replaced the inverter cell together with a new end of the sense reset (design note "Sense: the autozero
stored the next stage's share, and the stop at ss 85 C"). Unless a run says otherwise, the figures below
come from the candidate's runs, on the schematic, with the reset as the block benches give it.

## What failed

The sense path was single-ended up to its StrongARM: each summing node drove its own autozeroed inverter.
In the stage both summing nodes fell 11 mV to 15 mV during a tested step and the differential ended at
-4 mV where +11 mV was expected, so codes 14 and 15 (steps of 0.785 V against 0.76 V) did not pass. The
block bench stepped the outputs at a fixed common mode and passed.

The threshold bench (bench/sense_threshold.sp, `make sense-threshold`) also runs the step as the stage gives it: the presets hold the outputs through
1.5 kohm until phi1 ends (5.26 ns), the amplifier then takes them through 200 ohm, moves their common mode
by -50 mV or +50 mV during its 1 ns fast step, and ramps the residue at 29 mV/ns through the strobe. The
figure is the step measured at the outputs from the end of the autozero to the strobe, less 400 mV, so
360 mV is nominal. With the inverter cell:

| Corner | plain (pos, neg) | cm -50 mV (pos, neg) | cm +50 mV (pos, neg) |
|---|---|---|---|
| tt | 360.0, 360.0 | 362.4, 362.4 | 308.2, 308.3 |
| ss 1.08 V 85 C | 360.0, 360.0 | 365.2, 365.1 | below 280 (no bracket), 381.5 |
| ss 1.08 V 0 C | 359.9, 359.9 | 367.6, 367.5 | below 280 (no bracket), 407.8 |
| ff 1.32 V 0 C | 360.0, 360.0 | 361.1, 361.1 | 349.8, 349.9 |

A common-mode rise of 50 mV moved the threshold by 50 mV at tt, and at ss the cell reported settled for
every step the search tried.

## Cause

Each inverter turns the common-mode move at its summing node (half the outputs' move) into a move of its
own output, about 14 times larger, so the StrongARM saw its inputs' common mode swing by hundreds of
millivolts and its decision depended on it. The ramp added the inverters' 0.35 ns lag at ss.

## Fix

- Two differential stages with tails (NMOS pair, each load a PMOS current source for 0.8 of the side's
  current and a diode for the rest), a gain of 3.6 from the residue to the latch inputs at tt and 2.7 at
  ss 85 C. The stage outputs reach the next stage and the latch through capacitors, and while rst is high
  the summing nodes, the second stage's inputs and the latch inputs are held at vrefp, so each offset is
  stored after its stage. All the switches open one gate after rst falls.
- The reference step is taken from rst delayed by five more gates. Taken from rst itself, the bootstraps'
  feedthrough moved the step nodes by 6 mV while the autozero was still opening.
- The switches to the second stage's inputs and the latch inputs are transmission gates of 1 um. At
  ss 1.08 V 0 C PMOS switches of 0.5 um had not restored those nodes 4.8 ns after en rose, because the
  stage outputs fall by 0.5 V when the stages switch on.
- The StrongARM kicks its inputs down by about 0.25 V at the strobe, and through the offset capacitors
  the kick moves the second stage's outputs. Their response differs with mismatch, and with the stored
  offset it came out as up to 7 mV of offset. Gate capacitors on the latch inputs, driven by clk, push them
  up by about as much. Resting the latch inputs at vcm cut the kick further, but at ss 1.08 V 0 C no
  switch restores a node at 0.6 V (both devices are below threshold), so they rest at vrefp.
- Input and cross-coupled latch devices are longer (8 um / 0.3 um, 4 um / 0.4 um): in a latch bench with
  the inputs behind 5 kohm, the original sizes gave 8.2 mV sigma and these about 5 mV.
- The preamplifier and its bias draw current only while en is high.
- Cth is trimmed to 5.452 um (1.4 mV) so that the ramp cases, which read 2 mV to 3 mV high, and the
  plain cases sit on either side of 360 mV.
- The second stage runs at 9 times the reference current against the first stage's 6, since the latch
  inputs load it: the preamplifier's time constant at ss 85 C went from 0.158 ns at 6 times to 0.131 ns
  at 8 times and 0.126 ns at 9 times, within the review's 0.13 ns.

## Results

Threshold bench (mV, 360 nominal; stage cases with the release, the common-mode move and the ramp):

| Corner | plain (pos, neg) | cm -50 mV (pos, neg) | cm +50 mV (pos, neg) |
|---|---|---|---|
| tt | 359.2, 359.2 | 361.6, 361.6 | 362.0, 361.9 |
| ss 1.08 V 85 C | 358.7, 358.7 | 361.3, 361.3 | 361.7, 361.7 |
| ss 1.08 V 0 C | 357.3, 357.3 | 359.2, 359.2 | 360.4, not run |
| ff 1.32 V 0 C | 359.3, 359.3 | 361.2, 361.1 | 361.4, not run |

With the second stage at 9 times the bench gives 359.3, 361.5 and 362.0 mV at tt and 358.8, 361.2 and
361.6 mV at ss 85 C (plain, cm -50 mV, cm +50 mV), the positive and negative cases
within 0.1 mV of each other. The table's rows are from the runs at 8 times.

The worst is 2.7 mV from nominal (plain, ss 0 C). The ss 0 C, ff 0 C and part of the tt rows come from
the bisection runs in the logs, since the runs were stopped from outside before the last case; the missing
cases mirror the positive ones, which agree with their negative twins to 0.1 mV wherever both ran. The
ramp moves the threshold by 1.9 mV to 3.0 mV against the plain cases (2.6 mV to 3.0 mV at ss 85 C), which
is the lag the whole sense reads the 29 mV/ns residue with: the latch decides about 0.1 ns after clk rises,
which takes back part of the preamplifier's lag.

bench/sense_preamp.sp (`make sense-preamp`, residue to latch inputs, reference step off):

| Corner | second stage | gain | step time constant (63 %) | ramp lag | current with en high |
|---|---|---|---|---|---|
| tt | 9 times | 3.63 | 0.134 ns | 0.132 ns | 653 uA |
| ss 1.08 V 85 C | 9 times | 2.67 | 0.126 ns | 0.191 ns | 417 uA |
| tt | 8 times | 3.63 | 0.137 ns | 0.135 ns | 622 uA |
| ss 1.08 V 85 C | 8 times | 2.74 | 0.131 ns | 0.199 ns | 395 uA |
| ss 1.08 V 0 C | 8 times | 3.58 | 0.130 ns | 0.206 ns | 409 uA |
| ff 1.32 V 0 C | 8 times | 3.85 | 0.110 ns | 0.106 ns | 931 uA |

The 9 times rows are from bench/sense_preamp.sp at tt and at ss 85 C. The ss 0 C and
ff 0 C rows have not been rerun since the second stage's current was raised from 8 times.

At the ss corners the ramp lag exceeds the step time constant: the loads' response has a slow part that
the 63 % point does not see. With en low the sense draws 0.55 uA to 0.69 uA (threshold bench at the four corners, run before the
second stage's current was raised; en low turns that stage off as well).

Offset (bench/sense_offset.sp as `make sense-offset` runs it, at tt, seeds 1 to 30): 1.51 mV sigma, mean
-0.20 mV, largest 3.00 mV. The shift, which moves both thresholds together, is -1.50 mV mean (the trim) and
1.31 mV sigma (capacitor ratio). With the second stage at 8 times the same seeds gave 1.49 mV sigma. With the inverter cell's latch sizes and the latch inputs at vrefp without the kick capacitors,
sigma was about 3 mV.

The load on each output is the divider as before, Cin in series with Cth and the first stage's gate:
about 26 fF from the capacitances (not simulated), against about 30 fF with the inverters.

Short stage deck at tt (`--codes 15,0 --wake 16 --inputs ""`): settled stays low in every tested
period. At code 15 the common mode collapses (0.43 V to 0.48 V at the end of phi1, 0.26 V to 0.32 V at
the strobe), the presets reach only -+0.15 V to -+0.24 V and the steps at the strobe are 0.40 V to
0.54 V. At code 0 the steps are 0.36 V to 0.39 V from presets of -+0.409 V. No tested period reached
0.76 V, so the deck shows the sense failing what it should fail, and no pass.

## Open

- In the stage the cell calibrates only with the reset that ends two gates after ph1 (design note "Sense:
  the autozero stored the next stage's share, and the stop at ss 85 C").
- The first tested period after en rises reported settled at ss 85 C with the residue 0.2 V short, while
  the latch inputs were still slewing at the strobe.
- The offset has 0.49 mV of margin against 2 mV sigma. The latch still contributes about 5 mV / 3.6 at tt, and the kick
  through C2 with the stored offsets about as much; a third stage or a lower-offset latch would buy margin
  at the cost of lag.
- The step time constant at ss 85 C is 0.126 ns against 0.13 ns, and the preamplifier alone lags a ramp
  by 0.19 ns to 0.21 ns at the ss corners; the sense as a whole reads the ramp within 3 mV.
- The preamplifier draws 0.4 mA to 0.9 mA, but only in tested periods.
