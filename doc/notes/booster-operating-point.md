# Booster bench: operating point of the loop decks

The booster bench (measure.booster_bench) measures each gain-boost loop in the phi2 network of the stability
bench, with the main loop closed and the bench's DC servos holding the summing nodes and vcmfb (design note
"OTA: stability of the gain-boost loops", section Method). Each loop deck now starts from a full operating
point of the closed cell that the bench solves in the same run.

## What failed

At commit 655713f, `signoff sim signoff/lazmdac.toml booster --corner ss_cold --samples 0` stopped on the deck
of the pgate_p loop. In the monitor mode at code 15, dynamic and true gmin stepping and source stepping
failed, the transient that ngspice falls back on stopped on a too small timestep, and every node of the
circuit was NaN. The row had no figure at ss_cold. In the scratch run of an earlier attempt at trtol 20 the
same case had found its point only through that transient fallback.

## Cause

We cut the failing deck down to one operating point in that case (ss 1.08 V 0 C, monitor mode, code 15,
signoff's header, schematic) and held or seeded groups of nodes with 0 V sources or .nodeset lines.

| Short deck | Operating point from ngspice's default start |
|---|---|
| pgate_p loop deck as the bench wrote it | not found, every node NaN |
| the same with the plain OTA, loop not broken | not found, every node NaN |
| bias alone with its sources, four cases at each of the four corners | found in every case, start-up detector low |
| gate_n loop deck with both outputs held at vcm | not found; the transient fallback ended with vcmfb at 0.47 V and sum_p at 0.55 V, where the settled point has 0.69 V and 0.60 V |
| closed cell with both outputs held at vcm | not found |
| closed cell with outputs and vcmfb held | not found |
| closed cell with summing nodes at vcmi and vcmfb at vbpl, outputs free | found |
| closed cell with outputs and summing nodes held | found |

A seed of any one of the six bias outputs, or of pgate_p alone, let the pgate_p deck converge, while a seed of
the outputs did not. Seeding the bias from its own solution at the same corner let the short pgate_p deck
converge, but in the bench run with that seed the gate_n deck of the same case failed.

The cause is the summing nodes. In phi2 their only DC path is the bench's 100 Mohm servo resistors, because
Cs and Cf are open in DC. From the default start the Newton search does not place them together with the
OTA, and once they are held at vcmi the cell converges from scratch. The nodes belong to the bench, not to
the stage, where phi1 sets the summing nodes. The transient fallback does not help either, because it runs
10 us and the servos take longer than that to settle. We did not trace the Newton iterations, so we do not
know which device first returns NaN. ngspice's message names the node ibias.

Holding the servo nodes is not enough on its own. In a copy of the cell with one 200 fF capacitor in place of
the two of 100 fF on each NMOS cascode gate, which leaves the DC solution where it was, Newton's method from
zero still failed in the 10-bit mode at code 15 at ss 0 C with the nodes held, also with the bias seeded.
ngspice's fallback transient failed there too, even at 50 us in steps of 10 ns, while the same transient run
on its own found the point. The fallback most likely starts from the state that the failed stepping leaves.

## Fix

The bench builds the seed in every run from the netlist that it is given, with no numbers typed in and no
file shared between runs.

- The seed deck is the closed cell (the OTA copy without a break) in the same phi2 network, with outp and outn
  held at vcm, sum_p and sum_n at vcmi and vcmfb at vbpl. These are the levels that the servos give those
  nodes when the outputs sit at vcm, and with them held nothing in the deck is slower than the bias wake.
- The seed deck's point in each case is the end of a 50 us transient from zero in steps of 10 ns at most
  (`optran 0 0 0 10n 50u 0`), not a Newton search from zero.
- Every node of that point, apart from those that a source holds against ground, becomes a .nodeset line
  of the loop deck of the same case. The split node on the cascode side takes the value of the booster side.
- There is one loop deck for each loop and case, sixteen in all, because ngspice cannot change a nodeset
  between two analyses of one run.
- A loop deck must find its own point by Newton's method from the seed. A loop deck whose point comes from
  ngspice's transient fallback now fails the bench, since that transient can stop before the servos settle.

The circuit, the network and the 60 degree limit are unchanged, and the stability bench's own seeds stay out
of the loop decks as before. The bench takes about 36 s a corner.

## Results

All figures are from the schematic. `signoff sim signoff/lazmdac.toml booster --corner C --samples 0` at commit
332f5a2, against the Results table of the note "OTA: stability of the gain-boost loops":

| Corner | pm_nmos_deg | pm_pmos_deg | pm_min_deg | pm_min_deg before |
|---|---|---|---|---|
| tt | 63.97 | 62.82 | 62.82 | 62.8 |
| ss 1.08 V 85 C | 66.95 | 63.29 | 63.29 | 63.2 |
| ss 1.08 V 0 C | 65.16 | 63.34 | 63.34 | 63.2, no figure at 655713f |
| ff 1.32 V 0 C | 61.12 | 62.81 | 61.12 | 61.1 |

`make booster-pm`, which runs without the [spice] options, gave the same four pm_min_deg figures at the same
commit.

The booster part of `python3 -m measure.crossings --only booster --jobs 2` at commit 332f5a2 found every
point, where it had failed at both 1.08 V crossings before:

| Crossing | pm_nmos_deg | pm_pmos_deg |
|---|---|---|
| ss 1.08 V 0 C, typical capacitors | 64.08 | 63.68 |
| ff 1.08 V 85 C | 64.42 | 66.43 |
| ss 1.2 V 27 C, bcs capacitors | 62.37 | 62.71 |
| ff 1.2 V 27 C, wcs capacitors | 64.56 | 63.52 |

To test the seed against changes that leave the DC solution alone, we ran the bench at commit 332f5a2 on two
scratch copies of the cell, with a header like that of `make booster-pm` plus the [spice] options.

| Copy of the cell | tt | ss 85 C | ss 0 C | ff 0 C |
|---|---|---|---|---|
| one 200 fF capacitor on each NMOS cascode gate | 62.81 | 63.29 | 63.34 | 61.07 |
| one 200 fF capacitor on gate_n only | not run | 63.29 | 63.34 | not run |

The bench of commit 655713f found no operating point in the gate_n deck of the second copy at ss 0 C. On the
first copy at ss 0 C it ran, and its sixteen margins agree with those of the seeded decks to 0.02 degrees, so
the seed leads to the same operating point.

`signoff sim signoff/lazmdac.toml stability --corner C --samples 0` gave the figures of the note "Stability
bench: no operating point at ss 1.08 V 0 C". bench/stability.sp is as at commit 655713f.

| Corner | pm_diff, worst case | pm_cm, worst case |
|---|---|---|
| tt | 81.33 deg | 80.73 deg |
| ss 1.08 V 0 C | 79.24 deg | 69.88 deg |

## Still open

- bench/stability.sp still seeds its bias from values printed at tt. A plain deck cannot take a seed solved
  in the same run, so it would need the same treatment as a command bench.
- The seed rests on the servo levels of the stability bench's network, listed in the bench as SERVO_LEVELS.
  A change to those servos must change the list, and a unit test checks only that the nodes exist.
- The other crossing failures of the open item (the core deck at ss 1.08 V 0 C with typical capacitors and
  the OTA deck at ff 1.08 V 85 C) were not looked at.
