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

## Fix

- Clamp each NMOS cascode gate to about a threshold above its own output (XBK1, XBK2, 1 um / 0.13 um, in the
  OTA). In the monitor mode the gate then stops near 0.84 V and is back within phi1. In normal conversions at
  ff 1.32 V 0 C the clamp carries at most 3.5 nA against a 345 nA sink.
- The followers of tnode and dnode take four units of current against one (XCM4 and XNC5 at four units, XNC4 at
  twice its width). XCM3 and XNC3 are widened so that tnode and dnode stay within 0.6 mV of their old levels at
  tt in the monitor mode. This adds 4/64 of the tail to the bias.

With the clamp alone, sample 9's residue after the over-range input was still 3.1 mV to 3.6 mV off, because the
common mode was disturbed and the positive output sat only 15 mV above its input drain. With the bias change
alone, it was 12 mV off: the cascode still went into triode. With both it is within 0.2 mV.

## Runs

All from the schematic. Short deck: `python3 -m measure.cycle --mode 8b --codes 9 --inputs 0,-0.396,0.5,-0.396,-0.396 --seed 9`
at tt, with the OTA's inner nodes saved.

| Circuit | 0.5 V residue | -0.396 V residue, before | -0.396 V residue, after |
|---|---|---|---|
| Before | 0.5676 V | -0.3849 V | -0.3926 V |
| Bias change only | 0.5847 V | -0.3854 V | -0.3978 V |
| Clamp only | 0.5620 V | -0.3834 V | -0.3798 V |
| Both | 0.5833 V | -0.3847 V | -0.3846 V |

The residue of the sample after the 0.5 V input should equal the one before it. Nominal tt (no mismatch) gives
0.6015 V for the 0.5 V input and the same residue after it.

Bias levels in the monitor mode at tt, wake at code 15, before and after the change: vcmi 0.5255 V and 0.5266 V,
tnode 0.1631 V and 0.1634 V, dnode 0.3070 V and 0.3076 V. In sample 9 vcmi went from 0.5886 V to 0.5698 V.

Core checks after `make layout` (`signoff run signoff/core.toml --only lvs,drc`): LVS and DRC pass with the two
clamps, which the layout script places at the end of the OTA's NMOS row.
