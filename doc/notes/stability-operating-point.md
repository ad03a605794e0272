# Stability bench: no operating point at ss 1.08 V 0 C

## What failed

After the booster change (narrower mirrors, 200 fF on the NMOS cascode gates), bench/stability.sp found no
operating point at ss 1.08 V 0 C in its monitor-mode case at code 15. Dynamic and true gmin stepping and
source stepping failed, the transient operating point stopped with "timestep too small", and ngspice named
the bias's ibias node and the PMOS booster cascode XPC1. The row then had no figure at that corner. A copy
of the bench built on the core cell (loop broken at oap and oan) failed the same way, first at code 15 in
the 10-bit mode and, with 1 Tohm from every node to ground, at code 15 in the monitor mode.

## Cause

Not found. The same case converges at tt, ss 85 C and ff 0 C, and in the booster bench's probe decks at ss 0 C.
Changes that leave the DC solution where it was (one 200 fF capacitor in place of two of 100 fF) moved the
failure from one deck to another, so the Newton search from ngspice's default start lands on either side of
a narrow basin in the bias and booster loops at low current.

## Fix

The bench seeds every case with the bias's own operating point at tt in the monitor mode at code 15
(its 40 internal nodes and the six bias outputs, as that deck printed them). With the seed all four cases
converge at all four corners and give the same margins as before wherever both ran (ss 0 C, code 0 in the
10-bit mode: 82.44 degrees with and without). The booster bench's probe decks do not take the seed: at
ss 0 C the pgate_n deck found no operating point from it. They take a full seed of their own corner and
case instead (design note "Booster bench: operating point of the loop decks").

| Corner | pm_diff, worst case | pm_cm, worst case |
|---|---|---|
| tt | 81.3 deg | 80.7 deg |
| ss 1.08 V 85 C | 81.3 deg | 73.5 deg |
| ss 1.08 V 0 C | 79.2 deg | 69.9 deg |
| ff 1.32 V 0 C | 80.6 deg | 82.7 deg |

From the schematic, `signoff sim signoff/lazmdac.toml stability --corner C --samples 0` on 22 December 2026.

## Still open

The seed is a workaround. A change to the bias or the boosters can move the basin again, so the item stays
in signoff/pending (booster_operating_point) until the operating point is found without one.
