# CMFB: the drawn wiring moved the output common mode

## What failed

On the extracted core of the layout at commit 655713f, the short stage deck at tt gave a tested phi2
common-mode error of 40.4 mV, 50.2 mV and 44.5 mV at codes 15, 7 and 11, against the project's 25 mV. The
schematic gives 10.2 mV, 12.5 mV and 17.1 mV in the same deck. The held residues were right (0.401 V to
0.407 V), so only the common mode was off. Between codes the idle phi2 common mode sat at 0.639 V at tt,
against 0.611 V in the schematic.

The figures differ from the 28 mV, 52 mV and 36 mV that the note on the boosted gates gives for its previous
layout, since the bootstrap cell has changed since then. All figures in this note come from our own runs.

## Cause

The sense capacitors are 37.5 fF each, and in phi2 any charge coupled into vcmfb or the bottom plates ends on
them, so the output common mode moves by about the coupling times the aggressor's swing over 2 Cs. Two kinds
of wiring did this in the extracted core.

- vcmfb ran 131 um along the switch row's upper channel beside vbpl, the phase inverter output ph1_b and the
  booster node gate_p, and 75 um along the gate channel of the PMOS row beside pgate_n and pgate_p. In all,
  34.2 fF of the CMFB nets' wiring went to nets other than the supplies, vbpl, the outputs and one another.
  The largest were gate_p 5.1 fF, pgate_n and pgate_p 4.9 fF each, ph1_b 3.5 fF and the load nodes 2.7 fF
  and 3.0 fF.
- Each bottom plate's track ran beside its own output, 29 um for botp and 66 um for botn. That added 5.2 fF
  and 10.6 fF to the sense capacitors, unequally, so a differential output became a common-mode error. At
  code 15 the tested periods alternated between 0.640 V and 0.623 V with the residue's sign.

## What-ifs on the extracted netlist

Each row is one run of the short deck at tt on the extracted netlist of commit 655713f, edited as named. The
errors are the worst |phi2 common mode at mid-phi2 - 0.6 V| over the four tested periods of each code.

| Extracted core at 655713f | Code 15 | Code 7 | Code 7 holds | Code 11 | Idle cm |
|---|---|---|---|---|---|
| As extracted | 40.4 mV | 50.2 mV | 0.401 V to 0.407 V | 44.5 mV | 0.639 V |
| Sense capacitors 7 um x 7 um (73.5 fF) | 16.9 mV | 33.4 mV | 0.395 V to 0.397 V | 32.0 mV | 0.626 V |
| Sense capacitors 8 um x 8 um (96 fF) | 6.4 mV | 165.5 mV | 0.373 V to 0.431 V | 24.9 mV | 0.620 V |
| Couplings to other nets moved to vss | 9.6 mV | 15.5 mV | 0.399 V to 0.403 V | 17.3 mV | 0.609 V |

Larger sense capacitors lower the steady error roughly as 1/Cs, but they raise the common-mode loop's gain
per period, and the 15 to 7 step then overshoots. At 7 um the settling periods read 0.978 V, 0.760 V,
0.626 V and 0.704 V, and at 8 um the tested periods at code 7 are 165 mV off. Moving the couplings to vss
mends all three codes with the sense capacitors unchanged, so we shielded the wiring instead.

## Fix

The layout script now has shielded nets (section CORE). vcmfb, botp and botn each run between two vss
tracks in every channel, and each vss track is drawn on to the vss spine, which is extended to reach every
channel that holds one. Their spines keep 3 um from any other, as the quiet nets' do. spice/cmfb.sp is
unchanged, so the schematic and the planted fault on the sense capacitors are unchanged as well.

| Extracted wiring | Commit 655713f | Shielded |
|---|---|---|
| vcmfb, total | 85.3 fF | 97.9 fF |
| botp / botn, total | 23.6 / 36.0 fF | 16.6 / 27.2 fF |
| To nets other than the supplies, vbpl, the outputs and one another | 34.2 fF | 12.8 fF |
| botp to outp / botn to outn | 5.2 / 10.6 fF | 0.85 / 0.81 fF |
| vcmfb to vbpl | 19.1 fF | 0.36 fF |
| Core, bounding box | 153.6 um x 157.5 um | 153.6 um x 161.1 um |

The largest couplings left are vcmfb to the load nodes load_p and load_n (2.7 fF and 2.5 fF) and to samp_n
(1.0 fF). The input lines now couple 2.0 fF to 3.3 fF to samp_n and 0.7 fF to 1.4 fF to samp_p. On each
sampling node the two lines of the residue pair stay within 0.1 fF of each other and those of the sensor pair
within 0.94 fF, against 0.63 fF and 1.55 fF before.

## Results

Short stage deck, 10-bit mode, codes 15, 7 and 11 after a wake of 16 periods, inputs ±0.396 V. "Extracted"
is the core from `signoff extract signoff/core.toml core` of the named layout. The holds are the magnitudes
held by the next stage in the tested periods.

| Core in the deck | Corner | Code 15 | Code 15 holds | Code 7 | Code 7 holds | Code 11 | Code 11 holds | ±0.396 V held |
|---|---|---|---|---|---|---|---|---|
| Schematic | tt | 10.2 mV | 0.402 V | 12.5 mV | 0.404 V to 0.405 V | 17.1 mV | 0.401 V to 0.402 V | ±0.393 V |
| Extracted, 655713f | tt | 40.4 mV | 0.401 V to 0.402 V | 50.2 mV | 0.401 V to 0.407 V | 44.5 mV | 0.401 V | ±0.392 V |
| Extracted, shielded | tt | 8.0 mV | 0.402 V | 24.8 mV | 0.401 V to 0.404 V | 21.4 mV | 0.400 V to 0.401 V | ±0.392 V |
| Schematic | ss_cold | 11.9 mV | 0.402 V to 0.403 V | 12.9 mV | 0.403 V | 13.5 mV | 0.401 V | ±0.394 V |
| Extracted, 655713f | ss_cold | 98.7 mV | 0.364 V to 0.410 V | 334.8 mV | 0.183 V to 0.420 V | 73.2 mV | 0.378 V to 0.387 V | +0.371 V, -0.378 V |
| Extracted, shielded | ss_cold | 40.4 mV | 0.388 V to 0.406 V | 289.4 mV | 0.362 V to 0.463 V | 34.0 mV | 0.384 V to 0.393 V | +0.355 V, -0.358 V |
| Schematic | ff_cold | 14.8 mV | 0.401 V | 14.8 mV | 0.403 V to 0.404 V | 20.8 mV | 0.400 V | ±0.392 V |
| Extracted, 655713f | ff_cold | 63.3 mV | 0.398 V to 0.399 V | 50.8 mV | 0.402 V to 0.403 V | 54.0 mV | 0.397 V to 0.398 V | +0.388 V, -0.389 V |
| Extracted, shielded | ff_cold | 18.8 mV | 0.398 V to 0.399 V | 27.0 mV | 0.402 V to 0.403 V | 24.9 mV | 0.397 V to 0.398 V | +0.388 V, -0.389 V |

At tt the shielded core meets 25 mV at all three codes, with 0.2 mV to spare at code 7. At ff_cold it misses
at code 7 by 2.0 mV, where the core of 655713f missed at every code by 26 mV to 38 mV. The idle common
mode falls from 0.639 V to 0.614 V, and the alternation at code 15 from 17.8 mV to 2.2 mV. The error left
at code 7 is the tail of the code step, which falls by about 6 mV a period through the tested periods
(0.625 V, 0.615 V, 0.613 V, 0.606 V).

The same deck on the shielded netlist, edited as named, shows what is left to the CMFB's wiring at tt.

| Shielded core, edited | Code 15 | Code 7 | Code 11 |
|---|---|---|---|
| As extracted | 8.0 mV | 24.8 mV | 21.4 mV |
| Without the 12.8 fF to other nets | 2.2 mV | 15.0 mV | 16.5 mV |
| Without only vcmfb to load_p and load_n (5.2 fF) | 8.1 mV | 24.1 mV | 21.3 mV |
| Without only vcmfb to samp_n (1.0 fF) | 9.2 mV | 22.9 mV | 23.7 mV |
| Without any wiring capacitor on vcmfb, botp and botn | 3.6 mV | 19.9 mV | 16.0 mV |
| Sense capacitors 5.5 um x 5.5 um | 3.4 mV | 23.5 mV | 19.6 mV |
| Sense capacitors 6 um x 6 um | 0.7 mV | 22.5 mV | 18.0 mV |
| 19 fF added between vcmfb and vbpl | 8.6 mV | 22.5 mV | 21.2 mV |
| 40 fF added between vcmfb and vbpl | 9.3 mV | 20.6 mV | 21.0 mV |

No single coupling left accounts for the 10 mV that the 12.8 fF cost at code 7. Even with no wiring on the
CMFB's nets, code 7 stays at 15 mV to 20 mV, against 12.5 mV in the schematic, so
the rest of the code-step tail comes from elsewhere in the drawn core. Neither larger sense capacitors nor a
coupling to vbpl, which the note on the boosted gates found to help code 7 at ss_cold, changes it by more
than 4 mV at tt. We kept the sense capacitors at 5 um x 5 um.

At ff_cold the couplings left matter more. The same edits there give the following.

| Shielded core at ff_cold, edited | Code 15 | Code 7 | Code 11 |
|---|---|---|---|
| As extracted | 18.8 mV | 27.0 mV | 24.9 mV |
| Without the 12.8 fF to other nets | 9.0 mV | 16.9 mV | 16.2 mV |
| Without any wiring capacitor on vcmfb, botp and botn | 7.0 mV | 18.5 mV | 16.6 mV |
| Sense capacitors 6 um x 6 um | 16.0 mV | 24.3 mV | 22.7 mV |

The 12.8 fF are spread over 65 couplings, most of them near 0.1 fF where other wires cross the CMFB's pins
and spine. Shielding those crossings as well, or sense capacitors of 6 um x 6 um, would bring ff_cold within
25 mV. Neither was done, and the larger capacitors would need pm_cm, the planted fault on them and the
schematic deck checked again.

At ss_cold the drawn core still fails, and not through the CMFB. The held residues are wrong at every code
(0.36 V to 0.46 V at code 7), and the same deck without any wiring capacitor on vcmfb, botp and botn gives
26.0 mV, 304 mV and 57.4 mV with code 7 holds of 0.218 V to 0.403 V. This is the boosted gates' failure that
the note on them describes at that corner.

## Checks

| Check | Result |
|---|---|
| `signoff run signoff/core.toml` | SIGNOFF PASS, pm_diff_core 79.0° worst (ss_cold), bootstrap_ron 450.3 ohm worst (ss_hot) |
| pm_diff_core worst a corner, tt / ss_hot / ss_cold / ff_cold | 80.2° / 80.5° / 79.0° / 79.3° |
| `signoff sim signoff/lazmdac.toml stability --samples 0`, tt / ss_hot / ff_cold | pm_cm 80.7° / 73.5° / 82.7°, pm_diff 81.3° / 81.3° / 80.6° |
| cmfb_sense_cap_decade applied to a copy, stability at tt | pm_cm 36.0°, below 45°, caught |

The stability bench runs the schematic, which this change leaves as it was. The planted fault spine_via_layer
patches the layout script, so we regenerated it for the new lines. It now also moves the shields' cuts to
Via2, and the fault check in the run above caught it.

## Still open

- The code 7 error on the shielded core is 24.8 mV at tt and 27.0 mV at ff_cold, against 25 mV. At tt most
  of it remains without any wiring on the CMFB's nets. At ff_cold the 12.8 fF of couplings left cost about
  10 mV (section Results).
- The drawn core fails at ss_cold through its boosted gates, with or without the CMFB's wiring.
- The whole stage bench was not run on the shielded core.

## Commands

Each run is the short deck below in its own folder, on a copy of spice/ in which core.sp includes
bootstrap.sp and then the netlist from `signoff extract signoff/core.toml core`, edited as named in the
tables. The schematic rows use spice/ as it is.

```
python3 -m measure.cycle --corner tt --mode 10b --codes 15,7,11 --wake 16 --inputs 0.396,-0.396 > deck.sp
ngspice -b deck.sp
python3 -m measure.cycle_post deck.sp
```

The ss_cold and ff_cold rows use `--corner ss_cold` and `--corner ff_cold`. The idle common mode is the mid-phi2 value of period 19, and the
wiring figures are sums over the extracted netlist's coupling capacitors.
