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

## Second fix: the bootstrap sized for its drawn gate

We sized the bootstrap again for the gate it really drives, and kept it in its row. Placing each bootstrap
beside its switch would not shorten the flip, short and sub-DAC zero gates, since each of them drives one
switch on either side of the core's axis.

- The boost capacitor grows from 10 um x 10 um (152 fF) to 10 um x 26 um (390 fF). It is drawn upright, so
  the bootstrap stays 11.2 um wide and the core keeps its width of 148.3 um.
- The pass device grows from 1.5 um to 3 um, the bottom-plate switch from 3 um to 6 um (two fingers) and the
  release device from 1 um to 2 um, so the larger capacitor and the heavier gate switch as fast as before.
- Inside the bootstrap the gate node keeps an empty track on each side. Its wiring in the cell falls from
  18.0 fF to 11.6 fF, most of the change being its coupling to the bottom plate and to in. That wiring was
  part of the 24 fF to 33 fF counted on the gates above.

The extracted gates now carry 16.3 fF to 29.2 fF (flip 28.8 fF, short 29.2 fF). The core grows from
155.7 um to 175.0 um in height. The input lines and samp_p and samp_n each carry about 10 fF more, and vcm
41 fF more, from the taller bootstraps' in terminals.

We chose the size with a scratch deck of one bootstrap driving two 4 um switches and a wiring capacitor to
ground, in at 0.6 V. The boost is the gate's level above in. The turn-on time is from the middle of the en
edge until the gate reaches in + 0.6 V. The turn-off time runs until the gate is back at in.

| Corner | Bootstrap | Boost, 3 fF | Boost, 29 fF | Boost, 35 fF | Turn-on, 29 fF | Turn-off, 29 fF |
|---|---|---|---|---|---|---|
| tt | Previous | 0.997 V | 0.816 V | 0.783 V | 0.50 ns | 0.35 ns |
| tt | Resized | 1.101 V | 1.005 V | 0.985 V | 0.27 ns | 0.34 ns |
| ss 1.08 V 0 C | Previous | 0.914 V | 0.748 V | 0.717 V | 1.05 ns | 0.56 ns |
| ss 1.08 V 0 C | Resized | 1.001 V | 0.916 V | 0.898 V | 0.48 ns | 0.54 ns |
| ff 1.32 V 0 C | Previous | 1.074 V | 0.875 V | 0.839 V | 0.29 ns | 0.24 ns |
| ff 1.32 V 0 C | Resized | 1.198 V | 1.088 V | 1.065 V | 0.17 ns | 0.23 ns |

A drawn gate of 29 fF now gets the boost that the schematic's 3 fF gate had, at every corner.
`signoff run signoff/core.toml` ends SIGNOFF PASS, with pm_diff_core 78.9° worst (ss_cold) and
bootstrap_ron 343.5 ohm worst (ss_hot), against 76.3° and 575.6 ohm before.

### Results in the short deck

Each row is one run of the short deck below. The errors are the worst |phi2 common mode at mid-phi2 - 0.6 V|
over the four tested periods of each code, and the holds are the magnitudes held by the next stage in those
periods. "Extracted" means the core from `signoff extract signoff/core.toml core` of the named layout.

| Core in the deck | Corner | Code 15 | Code 15 holds | Code 7 | Code 7 holds | Code 11 | Code 11 holds | ±0.396 V held |
|---|---|---|---|---|---|---|---|---|
| Schematic, previous bootstrap | tt | 10.6 mV | 0.402 V | 11.4 mV | 0.405 V to 0.406 V | 17.5 mV | 0.402 V | ±0.394 V |
| Schematic, resized bootstrap | tt | 10.6 mV | 0.402 V | 9.6 mV | 0.405 V | 16.6 mV | 0.401 V | ±0.393 V |
| Extracted, previous layout | tt | 28.0 mV | 0.402 V to 0.403 V | 52.0 mV | 0.403 V to 0.409 V | 35.8 mV | 0.400 V to 0.401 V | +0.393 V, -0.392 V |
| Extracted, resized bootstrap | tt | 27.4 mV | 0.401 V to 0.402 V | 35.7 mV | 0.397 V to 0.404 V | 29.8 mV | 0.400 V to 0.401 V | +0.391 V, -0.392 V |
| Schematic, resized bootstrap | ss_cold | 11.4 mV | 0.402 V | 9.4 mV | 0.403 V to 0.404 V | 12.6 mV | 0.401 V | ±0.393 V |
| Extracted, previous layout | ss_cold | 180.5 mV | 0.228 V to 0.395 V | 321.8 mV | 0.221 V to 0.378 V | stopped | | |
| Extracted, resized bootstrap | ss_cold | 21.9 mV | 0.403 V to 0.404 V | 79.4 mV | 0.392 V to 0.410 V | 20.0 mV | 0.400 V to 0.401 V | ±0.393 V |
| Extracted, previous layout | ff_cold | 53.4 mV | 0.399 V to 0.400 V | 41.0 mV | 0.403 V to 0.406 V | 47.6 mV | 0.398 V | ±0.389 V |
| Extracted, resized bootstrap | ff_cold | 53.2 mV | 0.397 V to 0.398 V | 38.1 mV | 0.400 V to 0.402 V | 45.8 mV | 0.396 V | ±0.388 V |

The run of the previous layout at ss_cold stopped with "timestep too small" at 0.93 us, in period 36.

The resized bootstrap mends the function at ss_cold. Every tested period at codes 15, 7 and 11 now holds
0.39 V to 0.41 V, and the inputs are held as in the schematic. At tt it lowers the code 7 error from 52.0 mV
to 35.7 mV. It does not bring the tested common mode within 25 mV on the extracted core, at tt at any of the
three codes and at ss_cold at code 7. In the schematic it changes the tested common mode by at most 2 mV and
the held input by 0.4 mV (0.3935 V to 0.3931 V at tt).

### Gate voltage against the limit

The same deck at ff_cold and ss_cold saved each boosted gate and the terminals of its switches. The table
gives the largest gate voltage above the lower of its switches' terminals after the first 100 ns, the time spent above
vdd + 50 mV after 100 ns, and the largest value in the first 100 ns, where the deck starts from all nodes at
0 V with the supply already up.

| Gate | ff_cold, previous layout | ff_cold, resized | ss_cold, resized | ss_cold, schematic resized | ss_cold, schematic previous |
|---|---|---|---|---|---|
| Flip | 1.063 V, 0 ns, 1.123 V | 1.288 V, 0 ns, 1.356 V | 1.181 V, 20.6 ns, 0.936 V | 1.364 V, 169 ns, 1.043 V | 1.273 V, 21.9 ns, 0.954 V |
| Output short | 1.039 V, 0 ns, 0.999 V | 1.196 V, 0 ns, 1.165 V | 1.064 V, 0 ns, 0.946 V | 1.162 V, 0.7 ns, 1.052 V | 1.139 V, 0.1 ns, 0.995 V |
| Top plate | 1.167 V, 0 ns, 1.184 V | 1.354 V, 0 ns, 1.437 V | 1.177 V, 1.0 ns, 1.315 V | 1.199 V, 17.5 ns, 1.369 V | 1.152 V, 0.8 ns, 1.329 V |
| Others, worst | 1.099 V, 0 ns | 1.276 V, 0 ns | 1.072 V, 0 ns | 1.110 V, 0 ns | 1.034 V, 0 ns |

The run of the previous schematic at ss_cold stopped with "timestep too small" at 0.43 us, in the wake, so
its column covers 100 ns to 0.43 us. Over that span the resized schematic spends 42.6 ns above the limit on
the flip gate and the resized extracted core 8.3 ns.

The limit is 1.37 V at ff_cold and 1.13 V at ss_cold. At ff_cold every gate stays within it once the deck
has started, the top-plate gate with 16 mV to spare. In the first 100 ns the top-plate gate reaches 1.437 V
for 0.93 ns, while vcmi and the summing nodes are still charging from 0 V. At ss_cold the flip gate is above
the limit whenever an output falls below about 0.36 V while the switch is on (0.312 V at 187.6 ns), as the
note on the output common-mode kick found for the schematic. The schematic was above the limit there before,
and the resized bootstrap, with none of the drawn gate wiring to load it, puts it further above.

The bottom plate dips 68 mV below ground at turn-on in the scratch deck at tt with a 29 fF gate, against
190 mV for the previous bootstrap on the same gate. Both are above the 50 mV that the bootstrap's own check
found with its light load.

## The CMFB's wiring sets the rest of the common-mode error

With the resized bootstrap, we took wiring capacitors out of the extracted core at tt. Without the 85
capacitors on vcmfb and the CMFB's bottom plates the errors are 5.5 mV, 9.9 mV and 16.5 mV at codes 15, 7 and
11. Without only the 70 of them that go to nets other than vdd, vss, vbpl, the outputs and one another, they
are 9.3 mV, 11.8 mV and 14.9 mV at tt and 11.2 mV, 45.4 mV and 10.0 mV at ss_cold. The largest of those 70
couple vcmfb to the gain-boost outputs pgate_n and pgate_p (4.9 fF each), to the CMFB's phase inverters
(3.5 fF each) and to the amplifier's load nodes (2.7 fF to 3.0 fF each). In the wake the output common mode
at mid-phi2 sits at 0.627 V at tt against 0.610 V in the schematic, and at 0.641 V at ss_cold against 0.603 V.

We tried keeping empty tracks beside vcmfb and the bottom plates in the core, as for the quiet nets. That cut
their wiring to 51 fF, 8.9 fF and 11.8 fF and gave 13.4 mV, 21.0 mV and 22.9 mV at tt, but 37.7 mV, 116 mV
and 42.4 mV at ss_cold, where the code 7 holds fell to 0.371 V. It also removed 19 fF between vcmfb and vbpl.
Putting that capacitor back into the extracted netlist brought code 7 at ss_cold to 19.0 mV (holds 0.396 V to
0.401 V) and left codes 15 and 11 at 33.8 mV and 33.2 mV. We did not keep the change.

## The resized bootstrap held back

The whole stage bench on the schematic with the resized bootstrap (`signoff sim signoff/lazmdac.toml stage
--corner tt --samples 0`, about 22 minutes) still met its rows at tt, but the residue error at 2.5 MS/s grew
from 0.090 % FS to 0.210 % FS. The same bench on the previous bootstrap, run alongside it, gave 0.090 % FS.

| Figure at tt, schematic | Previous bootstrap | Resized bootstrap |
|---|---|---|
| Residue error, 40 MS/s / 2.5 MS/s | 0.176 / 0.090 % FS | 0.129 / 0.210 % FS |
| Calibrated code, 10-bit / monitor | 10 / 9 | 10 / 9 |
| Tested phi2 common-mode error, 10-bit / monitor | 16.9 / 22.6 mV | 16.2 / 22.2 mV |
| Power, 40 MS/s / 2.5 MS/s | 0.270 mW / 15.5 uW | 0.276 mW / 15.9 uW |

At 2.5 MS/s the residue error already reaches 0.305 % FS at ff 1.32 V 0 C and 0.554 % FS in one mismatch
sample, against 0.4 % FS, so a doubling at tt cannot go into the stage before its cause is known. The
larger boost capacitor draws more charge from the input terminal of each bootstrap, and the monitor mode's
sensor source is the weaker one, which is the first suspect. It is not traced yet.

spice/bootstrap.sp is therefore back at its 152 fF capacitor. The layout keeps the clear tracks beside the
gate node inside the bootstrap cell and the rectangular capacitor support in the script, which the smaller
capacitor does not use. With them the core is 153.6 um x 157.5 um, the flip and short gates carry 24.4 fF
and 23.8 fF, and `signoff run signoff/core.toml` ends SIGNOFF PASS with pm_diff_core 79.1 degrees and
bootstrap_ron 450 ohm worst.

## The whole stage bench on the present drawn core

We ran the whole stage bench once at each of three corners on the extracted core of the present layout, with
its 152 fF bootstrap (commit 655713f with the core and bootstrap layout keys added to the stage's
configuration, `signoff sim signoff/lazmdac.toml stage --corner C --samples 0`). The other cells are schematics.
The schematic column repeats the clean-clone CI run of commit 3b69b48.

| Figure | tt, extracted | tt, schematic | ss 1.08 V 0 C, extracted | ff 1.32 V 0 C, extracted | ff 1.32 V 0 C, schematic |
|---|---|---|---|---|---|
| Residue error, 40 MS/s | 0.200 % FS | 0.176 % FS | 16.2 % FS | 0.314 % FS | 0.087 % FS |
| Residue error, 2.5 MS/s | 0.371 % FS | 0.090 % FS | 0.304 % FS | 0.968 % FS | 0.305 % FS |
| Function errors | 0 | 0 | 5 | 0 | 0 |
| Tested phi2 common-mode error, 40 MS/s / 2.5 MS/s | 50.6 / 52.9 mV | 16.9 / 22.6 mV | 338 / 50.4 mV | 53.8 / 62.4 mV | 20.4 / 29.1 mV |
| Power, 40 MS/s | 0.375 mW | 0.270 mW | 0.383 mW | 0.396 mW | 0.279 mW |
| Run time | 33.1 min | 22.4 min | 34.5 min | 32.3 min | |

Each run took about 1.5 times as long as on the schematic, since the extraction has 645 devices where the
schematic's fingers are single devices, and 1821 wiring capacitors.

The ss 1.08 V 0 C failure is the one that the short deck showed. At ff 1.32 V 0 C the monitor mode's residues
are low by a share that grows with the output, 1.1 % at 0.22 V and 2.2 % at 0.39 V, where the schematic's are
within 0.1 %. The short deck shows the same (`python3 -m measure.cycle --corner ff_cold --mode 8b --codes 9
--wake 12 --inputs 0.11,0.396,-0.396`, extracted core of the present layout against the schematic). The
+0.396 V input is held at 0.3833 V against 0.3899 V, and so are the tested periods, which take no input at
all (0.3946 V against 0.3983 V), so the input sampling is not the cause. In phi2 the output common mode
climbs from 0.633 V to 0.648 V on the extracted core, where the schematic stays at 0.621 V to 0.622 V, and the
summing nodes sit 27 mV above vcmi against 13 mV. An output of +0.39 V then puts outp near 0.84 V, past the
headroom of the PMOS cascodes at that corner. This failure therefore follows from the common mode, like the
phi2 common-mode rows.

The extra power is the wiring. The phi2 supply current in the monitor mode's wake is the same as the
schematic's to within 1 uA, while the phi1 peaks are 9 uA higher, and 2 pF of wiring switched at 40 MHz and
1.2 V alone accounts for about 0.1 mW.

## Still open

- The tested common mode on the extracted core misses the 25 mV limit: at tt 27.4 mV, 35.7 mV and 29.8 mV at
  codes 15, 7 and 11, and at ss_cold 79.4 mV at code 7. At tt the CMFB's wiring above accounts for it. At
  ss_cold code 7 stays at 45.4 mV even without the CMFB's couplings to other nets.
- At ss_cold the idle common mode of the extracted core sits 33 mV to 61 mV above vcm in every variant we
  ran, against 3 mV in the schematic. We have not found why.
- The resized bootstrap doubles the monitor-mode residue error at tt on the schematic, so it is held back
  (section above), and the ss_cold failure of the drawn core is open again.
- The flip gate exceeds vdd + 50 mV at ss_cold when an output falls below about 0.36 V, on the extracted
  core for 20.6 ns of the 1.11 us run. The schematic, with the resized bootstrap and no gate wiring, exceeds
  it for 169 ns. The stage rows still run on the schematic, which now boosts its gates harder than the drawn
  core does.
- The top-plate gate reaches 1.437 V for 0.93 ns at ff_cold while the deck starts from 0 V.
- The bootstrap's bottom plate dips 68 mV below ground at turn-on under a drawn gate at tt, so the devices on
  it see up to vdd + 68 mV for a moment.
- The whole stage bench has run on the extracted core at three corners (section above), and
  signoff/lazmdac.toml still runs the stage rows on the schematic. If every bench that holds the core ran 1.5
  times as long, the 508 CPU minutes of the last clean-clone CI run would become about 750, about 110 minutes
  of CI on 8 cores by estimate, against the 60-minute aim and the 120-minute limit.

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

The runs of the second fix use the same deck with the previous or the resized spice/, each core extracted
from its own layout, at tt, ss_cold or ff_cold. The errors and holds come from the table of
measure.cycle_post. For the gate voltages the deck also saved the twelve gate nodes and the terminals of
their switches. The runs without CMFB wiring take out the named coupling capacitors of the extracted core, and
the run with 19 fF between vcmfb and vbpl adds one capacitor to it. The scratch deck of the sizing table holds
a copy of each bootstrap with two 4 um switches, 100 fF on each switch output and 3 fF, 29 fF or 35 fF on the
gate, with en high for 20 ns, at tt, ss 1.08 V 0 C and ff 1.32 V 0 C.
