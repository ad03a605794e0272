# Stage: monitor-mode residue after an input past full scale

## What failed

In the clean-clone CI run, mismatch sample 9 gave a residue error of 0.554 % FS at 2.5 MS/s against 0.4 %.
The other nine samples gave 0.087 % FS to 0.272 % FS. The worst sample is the last judged one, -0.99 Vref,
which follows the 1.25 Vref input that the bench applies past full scale.

## Reproducing the sample

signoff draws mismatch from the kit's mismatch sections with `.option seed=N`, and sample N of a row runs with
seed N. Each device draws its numbers in the order the netlist expands, so the short stage deck with
lazmdac_analog in place of lazmdac and the same header draws the same numbers for every device. We compared
3036 drawn values of the two netlists (ngspice `listing e`) and found no difference. `measure.cycle` now takes
`--seed N` and then writes the header that signoff writes.

The short deck also returned the monitor input to vcm in phi2, while the stage bench holds the sensor level
through the whole period. It now holds it in the monitor mode, as the stage bench does.

We ran the stage bench itself once with the seed 9 header (bench/stage.sp through ngspice, outside signoff).
It gave residue_error_2m5_pct = 0.55399 and code_2m5 = 10, so the deck is the CI's sample. The calibrated code
was 10, not 9.

## Cause

In sample 9 the input common-mode reference sits 63 mV to 91 mV above nominal in the monitor mode (vcmi 0.582 V
against 0.491 V at code 9). The OTA tail, the input drains and the NMOS cascode sources all move up with it, so
the NMOS side has no room left for the 0.6 V residue of the 1.25 Vref input.

- The negative output stops at 0.35 V and the NMOS cascode goes into triode. Its booster drives the cascode gate
  from 0.76 V to 1.19 V.
- The booster's sink carries a sixteenth of the tail, about 0.5 uA in the monitor mode. It brings the gate back
  at about 2 mV/ns, so at the end of the next phi1 the cascode gate is still 0.13 V high and the input drain
  0.1 V high.
- When the top plates open, the input devices' gate-drain capacitance holds that drain level. The drain settles
  back in phi2 and moves the summing node, so the next residue lands 8 mV to 12 mV off.

vcmi is Vgs of an input-pair replica on top of tnode, and tnode is a diode less a follower whose current is
XCM4's two units less XCM1's one. In sample 9 XCM1 gives 21 % more and XCM4 11 % less than nominal, so the
follower carries 78 nA against 207 nA (short deck at wake, tt). The cascode reference dnode is built the same way.

## Attempts

Each was run in the short deck with the seed 9 header (`python3 -m measure.cycle --mode 8b --codes 9
--inputs 0,-0.396,0.5,-0.396,-0.396 --seed 9`, tt, schematic, OTA inner nodes saved). The residue after the
0.5 V input should equal the one before it.

| Circuit | 0.5 V residue | -0.396 V residue, before | -0.396 V residue, after |
|---|---|---|---|
| As built | 0.5676 V | -0.3849 V | -0.3926 V |
| 1. Bias followers at four units | 0.5847 V | -0.3854 V | -0.3978 V |
| 2. Cascode-gate clamps to the outputs | 0.5620 V | -0.3834 V | -0.3798 V |
| 1 and 2 | 0.5833 V | -0.3847 V | -0.3846 V |
| 3. Cascode gates joined in phi1 | 0.5671 V | -0.3851 V | -0.3812 V |

Nominal tt (no mismatch) gives 0.6015 V for the 0.5 V input and the same residue before and after it.

1. The followers of tnode and dnode took four units of current against one (XCM4 and XNC5 at four units, XNC4
   at twice its width), with XCM3 at 2.35 um and XNC3 at 5.9 um so that tnode and dnode stayed within 0.6 mV
   of their levels at tt in the monitor mode. In sample 9 vcmi came down from 0.5886 V to 0.5698 V (nominal
   0.5266 V, at the wake). Alone it does not help: the cascode still goes into triode. It also moves the bias
   across corners, because the follower's current is now a different share of the legs: tnode 8.7 mV lower at
   ff 1.32 V 0 C and 7.2 mV higher at ss 1.08 V 85 C, vcmi 8.9 mV lower and 9.1 mV higher.
2. A diode-connected NMOS (1 um / 0.13 um) from each cascode gate to its own output held the gate near 0.84 V
   in the over-range period, and it was back within phi1. With attempt 1 as well, sample 9's residue after the
   over-range input is within 0.2 mV, and the stage bench with the seed 9 header gave 0.112 % FS (code 9) against
   0.554 % FS. The clamp costs gain, though. `make ota-gain` at ss 1.08 V 85 C gave A0 of 58.9 dB with the
   clamp against 65.7 dB without it, because at the 0.40 V output the clamp conducts below threshold and loads
   the booster's output. The same clamp to the cascode source (0.3 um / 0.13 um) gave 59.0 dB, and a longer one
   to the output (0.5 um / 1 um) 48.1 dB.
3. A transmission gate (1 um NMOS, 2 um PMOS) joined the two NMOS cascode gates while s_short was high, in a
   copy of the cells with an input for s_short on the OTA. It is open in phi2, and `make ota-gain`'s deck at
   ss 1.08 V 85 C gave 65.7 dB with it, as without. Sample 9's residue after the over-range input was still
   3.6 mV to 3.9 mV off, as with the clamp alone. With the clamp alone the inner nodes showed why: the common
   mode is disturbed in that period and the positive output sits only about 15 mV above its input drain.

Attempts 1 and 2 were taken out again, since the clamp weakens the amplifier at ss 1.08 V 85 C and the bias
change moves the slow corner's headroom, and neither was run at the other corners. Attempt 3 stayed in the copy.

With attempts 1 and 2 in place the whole stage at tt without mismatch (`signoff sim signoff/lazmdac.toml stage --corner tt
--samples 0`) gave residue errors of 0.162 % FS and 0.089 % FS, codes 10 and 9, 0.277 mW and 15.9 uW and tested
common-mode errors of 17.1 mV and 22.4 mV, with every row of that run met.

## What would mend it

Joining the cascode gates in phi1 (attempt 3) removes the booster's memory at no cost in gain, but sample 9
also needs its NMOS headroom back. That takes a steadier vcmi, with the follower legs of attempt 1 scaled
together with the diode legs so that every corner keeps its levels, and a run of the ten samples and the four
corners afterwards.
