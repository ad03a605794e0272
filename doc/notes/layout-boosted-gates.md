# Layout: the drawn core's wiring took the boost from the flip and short gates

## What failed

The stage bench at tt on the extracted core and bootstrap (`signoff sim signoff/lazmdac.toml stage --corner tt
--samples 0`) gave a residue error of 0.447 % FS at 40 MS/s against 0.225 % on the schematic, and a tested
phi2 common-mode error of 179.5 mV against 20.3 mV. Function and calibration were unchanged. That run is
not repeated in this note. The core alone
still held 76.3° of differential phase margin on the same extraction.

The short stage deck shows the same thing in 43 periods. At tt, after the step from code 15 to code 7, the
schematic's output common mode comes back to 0.62 V within the four settling periods. The extracted core's
stays near 1.0 V, and its tested periods at code 7 hold 0.249 V and -0.565 V where they should hold ±0.40 V.

| Period | Code | Schematic cm, mid-phi2 | Schematic hold | Extracted cm, mid-phi2 | Extracted hold |
|---|---|---|---|---|---|
| 23 | 15, tested | 0.606 V | -0.403 V | 0.619 V | -0.404 V |
| 24 | 7 | 0.892 V | 0.000 V | 1.017 V | 0.000 V |
| 25 | 7 | 0.710 V | 0.000 V | 1.093 V | -0.001 V |
| 26 | 7 | 0.665 V | 0.000 V | 1.054 V | -0.001 V |
| 27 | 7 | 0.621 V | 0.000 V | 0.956 V | -0.004 V |
| 28 | 7, tested + | 0.611 V | 0.402 V | 0.551 V | 0.249 V |
| 29 | 7, tested - | 0.611 V | -0.402 V | 0.775 V | -0.565 V |
| 30 | 7, tested + | 0.607 V | 0.402 V | 0.632 V | 0.408 V |
| 31 | 7, tested - | 0.605 V | -0.402 V | 0.654 V | -0.435 V |
| 40 | 11, input +0.396 V | 0.619 V | 0.394 V | 0.638 V | 0.393 V |
| 41 | 11, input -0.396 V | 0.620 V | -0.394 V | 0.639 V | -0.391 V |

## Cause

We swapped one part at a time in the short deck. Each row below is one run at tt. The errors are the worst
|phi2 common mode at mid-phi2 - 0.6 V| over the four settling or the four tested periods of each code.

| Core in the deck | Code 15 tested | Code 7 settling | Code 7 tested | Code 7 tested holds | Code 11 tested | Input ±0.396 V held |
|---|---|---|---|---|---|---|
| Schematic | 9.5 mV | 292 mV | 11.4 mV | 0.402 V | 20.9 mV | ±0.394 V |
| Extracted, with the extracted bootstrap in the sense | 19.4 mV | 493 mV | 175 mV | 0.249 V to 0.565 V | 41.0 mV | +0.393 V, -0.391 V |
| Extracted, with the schematic bootstrap in the sense | 19.2 mV | 493 mV | 177 mV | 0.256 V to 0.567 V | 44.7 mV | +0.393 V, -0.391 V |
| Extracted devices, no wiring capacitors | 7.6 mV | 255 mV | 9.4 mV | 0.403 V | 18.3 mV | not reached |
| Extracted, without the CMFB's wiring capacitors | 6.2 mV | 477 mV | 161 mV | 0.254 V to 0.564 V | 38.3 mV | +0.393 V, -0.389 V |
| Extracted, only the CMFB's wiring capacitors | 22.0 mV | 258 mV | 22.7 mV | 0.402 V | 29.9 mV | ±0.394 V to ±0.395 V |
| Extracted, without the wiring on the flip and short gates | 19.6 mV | 261 mV | 20.6 mV | 0.393 V to 0.399 V | 34.9 mV | ±0.394 V |
| Extracted, without the wiring on all twelve boosted gates | 20.8 mV | 258 mV | 16.0 mV | 0.394 V to 0.399 V | 34.6 mV | +0.391 V, -0.391 V |

The bootstrap drawn as its own cell only serves the sense in the stage deck, and it changes nothing. The
extracted devices, split into fingers with pre_layout=0 but without their wiring, behave as the schematic
does. That run stopped with "timestep too small" at 0.99 us, in period 38, so it has no input rows. The runs
with the extracted bootstrap alone and with the schematic at pre_layout=0 were not made, since these two rows
already cover them.

The failure follows the wiring on two nets, the gates of the flip switches (xmd_gf) and of the output short
switches (xmd_gs). Each held 44.4 fF, 11.0 fF of it between the two, and the two swing in opposite phases. In
phi2 the flip gate reached 1.32 V in the run without the CMFB's wiring, which keeps the gates' wiring, and
1.66 V in the run with the CMFB's wiring only (period 19, code 15). Both gates are boosted from vcm, so the
switches conduct only while the outputs stay near vcm. Once a code step throws the common mode up, the short
switches cannot pull the outputs back in phi1, the flip switches open the feedback in phi2, and the common
mode stays high through the settling periods. In the first of these two runs the outputs climbed to 0.98 V
in phi1 of period 24 with the short on. The other boosted gates hold 22 fF to 35 fF and lose 0.17 V to
0.23 V of boost, which costs little in this deck.

The CMFB's own wiring is a second, smaller effect. Its bottom plates hold 23.6 fF and 22.6 fF, most of it to
vbpl and vss, and vcmfb couples 3.5 fF to each of the phase inverters' outputs. On their own they raise the
tested common-mode error by 9 mV to 13 mV.

## Fix

The boosted gates now keep one empty track on each side in every channel, as the quiet nets do (layout
script, section CORE). The flip gate drops to 31.6 fF and the short gate to 32.6 fF, 3.6 fF of it between
the two. The core grows from 149.1 um to 155.7 um in height. `signoff run signoff/core.toml` ends SIGNOFF
PASS with pm_diff_core 76.3° worst (ff_cold) and bootstrap_ron 575.6 ohm (ss_cold), the same as before,
since the bootstrap cell did not change.

| Core in the deck | Code 15 tested | Code 7 settling | Code 7 tested | Code 7 tested holds | Code 11 tested | Input ±0.396 V held |
|---|---|---|---|---|---|---|
| Schematic | 9.5 mV | 292 mV | 11.4 mV | 0.402 V | 20.9 mV | ±0.394 V |
| Extracted before the fix | 19.4 mV | 493 mV | 175 mV | 0.249 V to 0.565 V | 41.0 mV | +0.393 V, -0.391 V |
| Extracted after the fix | 17.5 mV | 424 mV | 43.2 mV | 0.395 V to 0.401 V | 35.8 mV | ±0.394 V |
| After the fix, without the CMFB's wiring | 7.4 mV | 446 mV | 135 mV | 0.398 V to 0.469 V | 32.7 mV | +0.394 V, -0.394 V |
| After the fix, without the flip and short gates' wiring | 17.2 mV | 259 mV | 17.3 mV | 0.394 V to 0.398 V | 31.6 mV | +0.393 V, -0.394 V |
| After the fix, flip and short boost capacitors 14 um x 14 um | 17.9 mV | 271 mV | 18.2 mV | 0.394 V to 0.398 V | 33.5 mV | +0.393 V, -0.394 V |

The fix brings the held inputs back to the schematic's at tt, but it does not give the common mode a margin.
The flip gate still reaches only 1.42 V, and the run without the CMFB's wiring, which should be no worse,
falls back into the high common mode at code 7. The tested error at code 7 and code 11 is still above the
25 mV project limit in the short deck. The last row is a what-if on the extracted netlist, with the two
bootstraps' boost capacitors enlarged from 152 fF to 294 fF and no wiring added. It lifts the flip gate to
1.56 V and removes the code 7 failure, as removing the gates' wiring does.

At ss 1.08 V 0 C the layout fails before and after the fix, and there it fails even at code 15. The flip gate
reaches 1.23 V before the fix, 1.34 V after it and 1.53 V in the schematic (period 19). The larger boost
capacitors lift it to 1.47 V and do not mend this corner, so there the flip and short gates are not the
whole cause. That run used reltol=1e-4, because at 1e-3 it stopped with "timestep too small" at 0.18 us.
Without the wiring on all twelve boosted gates the corner works again except for the common mode at code 7,
and without the CMFB's wiring it still fails. At 1.08 V every boosted switch needs its boost, the input,
Cf sampling, top-plate and sub-DAC switches as well as the flip and short. The schematic's run stopped with
"timestep too small" at 0.94 us, in period 35, so it has no input rows.

| Core in the deck, ss 1.08 V 0 C | Code 15 tested | Code 15 tested holds | Code 7 tested | Code 7 tested holds | Input ±0.396 V held |
|---|---|---|---|---|---|
| Schematic | 13.1 mV | 0.404 V | 14.7 mV | 0.398 V to 0.400 V | not reached |
| Extracted before the fix | 147 mV | 0.046 V to 0.268 V | 185 mV | 0.130 V to 0.252 V | +0.275 V, -0.130 V |
| Extracted after the fix | 216 mV | 0.199 V to 0.364 V | 315 mV | 0.175 V to 0.318 V | +0.324 V, -0.261 V |
| After the fix, flip and short boost capacitors 14 um x 14 um | 193 mV | 0.206 V to 0.338 V | 110 mV | 0.258 V to 0.324 V | ±0.266 V |
| After the fix, without the CMFB's wiring | 189 mV | 0.207 V to 0.399 V | 306 mV | 0.191 V to 0.329 V | +0.368 V, -0.275 V |
| After the fix, without the wiring on all twelve boosted gates | 18.5 mV | 0.403 V | 66.7 mV | 0.391 V to 0.392 V | +0.393 V, -0.393 V |

## Still open

- The boosted gates need more of their boost back, at ss 0 C all twelve of them. The bootstrap was sized
  for 3 fF of gate wiring and now drives 24 fF to 33 fF. Either its boost capacitor grows for that load, or
  each switch gets its bootstrap beside it so that the gate nets stay short. A larger capacitor must be
  checked against the gate's limit of vdd + 50 mV above its terminal at ff 1.32 V.
- At ss 0 C, even without any gate wiring, the tested common mode at code 7 is 67 mV off.
- The CMFB's bottom plates carry 23 fF of wiring each, most of it to vbpl, and add about 10 mV to the tested
  common-mode error.
- The whole stage bench was not rerun on the fixed layout. The short deck ran at tt and ss 1.08 V 0 C only.

## Commands

Every run is the short stage deck in the 10-bit mode, codes 15, 7 and 11 after a wake of 16 periods, with
two inputs, at tt or with `--corner ss_cold`:

```
python3 -m measure.cycle --corner tt --mode 10b --codes 15,7,11 --wake 16 --inputs 0.396,-0.396 > deck.sp
ngspice -b deck.sp
python3 -m measure.cycle_post deck.sp
```

Each variant is a copy of spice/ in which core.sp includes the netlist from `signoff extract
signoff/core.toml core`, with the named wiring capacitors taken out, and bootstrap.sp is either kept or
replaced by the netlist from `signoff extract signoff/core.toml bootstrap`. The other cells are schematics.
For the rows with larger boost capacitors, the cap_cmim lines of the flip and short bootstraps in the
extracted core were changed from 10 um x 10 um to 14 um x 14 um.
