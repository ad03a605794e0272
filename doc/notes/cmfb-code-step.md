# CMFB: output common mode lost at every tail code change

## What failed

In the CI run at tt the phi2 common mode fell by 70 mV to 115 mV at each code increase of the search and
recovered by only about a tenth of its error per period. At code 11 it was still 0.466 V in the last tested
period, and with the NMOS side in triode the tested step at code 7 reached +0.18 V instead of +0.40 V. The
short stage deck at tt (`--codes 15,0,15 --wake 16`) showed the same: 0.18 V to 0.33 V at code 15 after the
wake, 0.63 V to 0.72 V at code 0, 0.23 V to 0.46 V at code 15 again.

## Cause

The load gates hold 0.62 pF (AC at the vcmfb node, tt, code 15, outputs held), and the balance point moves by
about 7.5 mV per code (cm_balance at tt, from 0.894 V at code 0 to 0.782 V at code 15). The old CMFB kept its
state on the 30 fF sense capacitors and refreshed it through 7.5 fF per period. After a code change the whole
gate charge had to come through the sense capacitors, so the outputs moved by about (Cs + Cr + Cgate) / (Cs + Cr),
nine times the move of the balance point, and each refresh removed only a fifth of that.

## Fix

The sense capacitors (37.5 fF a side, as much as sense and refresh capacitors together before) keep their top
plates on the outputs. Their bottom plates are tied to vbpl in phi1, while the outputs sit at vcm or at the
presets, and join vcmfb in phi2. vcmfb floats in phi1, so the load gates themselves hold the balance point
from one phi2 to the next. The steady phi2 error is then the replica offset (vcmfb at balance minus vbpl),
not a multiple of it, and a code change is absorbed within about one period wherever the loop settles
within phi2.

We also tried tying vcmfb to vbpl in phi1. Every phi2 then starts from the replica's own point, but the loop
has to move vcmfb by the replica offset again in every phi2, which takes (Cs + Cgate) / Cs, about 9 times that
offset from the outputs. The short stage deck at tt gave 30 mV to 36 mV at code 15 with it, against 10 mV to
13 mV without it.

## Replica offset

vcmfb at balance minus vbpl, with the OTA inputs at vcmi and its outputs held at 0.6 V (cm_balance).

| Case | tt | ss 85 C | ss 0 C | ff 0 C |
|---|---|---|---|---|
| 10-bit, code 0 | 3.8 mV | 3.3 mV | 1.8 mV | 5.0 mV |
| 10-bit, code 15 | 4.2 mV | 3.5 mV | 2.0 mV | 5.1 mV |
| Monitor, code 0 | 2.5 mV | 2.0 mV | 1.2 mV | 4.0 mV |
| Monitor, code 15 | 3.8 mV | 3.3 mV | 1.8 mV | 5.0 mV |

Part of it is the replica's load Vsd, 9 mV smaller than the OTA load's at tt code 15 (1.077 V against
1.068 V at the drain). A narrower replica cascode made it worse (5.2 mV), so the cascode would have to be made
wider to trim it.

## Results

From the schematic, short stage deck (`make cm-code-step`, codes 15, 0, 15 after a wake of 16 periods),
worst |phi2 common mode at mid-phi2 - 0.6 V|.

| Corner | Code | Settling periods | Tested periods |
|---|---|---|---|
| tt | 15 | 10.1 mV | 13.1 mV |
| tt | 0 | 366 mV | 98.9 mV |
| tt | 15 | 313 mV | 11.9 mV |
| ss 85 C | 15 | 0.4 mV | 14.7 mV |
| ss 85 C | 0 | 385 mV | 252 mV |
| ss 85 C | 15 | 229 mV | 16.9 mV |
| ff 0 C | 15 | 15.8 mV | 21.4 mV |
| ff 0 C | 0 | 358 mV | 124 mV |
| ff 0 C | 15 | 328 mV | 21.0 mV |

In the search order at tt (`--codes 7,11 --wake 16`) the tested periods stay within 25 mV (0.618 V to
0.625 V at code 7, 0.622 V to 0.623 V at code 11). The first settling period after the change is off by
+302 mV (15 to 7) and -120 mV (7 to 11), and the fourth by 25 mV and 14 mV. The wake settles to within 10 mV
by period 8.

Phase margins from stability over codes 0 and 15 in both modes:

| Corner | pm_cm | pm_diff |
|---|---|---|
| tt | 78.0 deg to 84.5 deg | 78.6 deg to 82.8 deg |
| ss 85 C | 71.2 deg to 83.2 deg | 78.5 deg to 83.0 deg |
| ss 0 C | 70.3 deg to 82.5 deg | 77.0 deg to 83.2 deg |
| ff 0 C | 80.2 deg to 86.2 deg | 77.4 deg to 82.9 deg |

## Still open

- At code 0 the loop is too slow to absorb the 15 to 0 step within the 4 settling periods. The output common
  mode sits near 0.97 V in the first period, the OTA saturates, and vcmfb moves about 40 mV a period. When
  code 0 runs longer (`--codes 0,0 --wake 4`, tt) its second group of tested periods sits at 0.579 V to 0.589 V,
  and a tested step at code 0, which never settles, still pulls the next normal period down to 0.558 V.
- The first phi2 after any code change is off by about nine times the move of the balance point. Only a vcmfb
  reset with a strong driver would remove that, and vbpl has only 1/64 of the tail behind it.
