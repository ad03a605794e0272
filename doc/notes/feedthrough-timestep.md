# Feedthrough benches: the transient stopped at the ss corners

The feedthrough benches run two copies of the analog stage with the phases from the bench, each copy with
its own reference network of 20 ohm resistors from ideal sources, and put a full-scale 19 MHz sine on the
disconnected pair of copy A. signoff's transient options are back at the default truncation tolerance
(method gear, reltol 1e-3, trtol 7), and the benches are unchanged.

## What failed

In the clean-clone CI run (schematic, trtol 20) two of the eight feedthrough runs stopped with "timestep
too small" and gave no figure, so the rows feedthrough_10b and feedthrough_8b failed.

| Bench | Corner | Stop | Node named |
|---|---|---|---|
| feedthrough_10b | ss 1.08 V 85 C | 126.75 ns, top-code run | vcm_a |
| feedthrough_8b | ss 1.08 V 0 C | 0.829 ns, top-code run | vrefp_a |
| feedthrough_8b | ss 1.08 V 0 C | 3.20 us, code-0 run | vcm_a |

## What was found

We took the decks that `signoff sim` writes for these runs and cut each transient to just past its stop.
All three stops came back at the same instants, after 7 s, 45 s and 82 s of run time.

- Each stop falls on a switch edge. At 0.83 ns both copies' drivers leave their power-up state. At
  126.7 ns and 3.2 us ph1 fell 1.5 ns and 1.8 ns before, and the gates of the output-short and Cf switches
  were turning off.
- The named lines were quiet. At the last accepted point vrefp_a and vrefn_a were within 0.1 mV of their
  sources, and vcm_a was 2 mV and 8 mV low from the turn-off kick of the bootstraps, which take their in
  terminal from vcm and kick it by 12 mV to 14 mV every period in the runs that went on.
- With trtol 7 all three short decks ran through.
- Capacitors on the six reference and common-mode lines did not cure it. With trtol 20 and 20 fF a line
  (a cparasitic, less than the extracted core's own 22 fF to 29 fF to the supplies on these nets) the three
  short decks ran through and so did the full benches at the failing corners. But feedthrough_10b at
  ss 1.08 V 0 C, which had run in CI, then stopped at 0.82 ns in the drivers' power-up edge, naming vrefp_b.
  The same deck ran through with no capacitors and with 1 pF a line.
- ngspice names the first node, in netlist order, that misses its tolerance when Newton gives up, and the
  reference lines are the first nodes of these decks after the sources. With the six reference resistors
  moved below the stage instances, the 0.83 ns deck stopped at the same instant and named ibias_a. The
  name therefore points at no culprit.

## Cause

The truncation tolerance of 20 lets the step grow up to a switch edge, and at some edges Newton then found
no solution even with the step cut to 6e-21 s. Which edge fails depends on the corner and on small changes
to the deck, which is why the line capacitors only moved the stop. At trtol 7 the steps into the edges are
shorter, and none of the eight runs below stopped.

The raise to 20 never reached the stage bench. ngspice lowers trtol to 1 in any deck with XSPICE 'A'
devices ("Reducing trtol to 1 for xspice 'A' devices" in the log) unless the control variable xtrtol is
set. The stage, search and bias_open decks carry the logic through d_cosim, so they always ran at trtol 1.
The feedthrough decks drive the analog stage from sources and took the 20 as given.

## Fix

- signoff/lazmdac.toml sets trtol 7 again. The short stage deck of measure.cycle (also used by the offset
  bench) and the make target feedthrough-dummies follow it.
- The benches, their separate reference networks and the sine on the disconnected pair are unchanged.

Cost, on decks written by `signoff sim` and cut short:

| Deck | trtol 20 | trtol 7 |
|---|---|---|
| stage, tt, first 40 ns | 320 points, 4.8 s | 320 points, 4.8 s |
| stage, tt, first 300 ns | 4153 points, 85.2 s | 4153 points, 83.7 s |
| feedthrough_10b, ss 1.08 V 85 C, to 130 ns | stopped at 126.7 ns (556 points, 45 s) | 777 points, 40 s |

The stage decks gave the same points and the same waveforms to the last digit, since both ran at trtol 1.
The stage deck's points and times are from `rusage`, two runs in parallel.

## Runs

Full benches, schematic, one run each with `signoff sim signoff/lazmdac.toml BENCH --corner CORNER
--samples 0` at trtol 7. The CI column is the clean-clone CI run at trtol 20.

| Bench | Corner | Figure | CI, trtol 20 | Run time |
|---|---|---|---|---|
| feedthrough_10b | ss 1.08 V 85 C | -133.6 dBFS | stopped | 329 s |
| feedthrough_10b | tt | -136.5 dBFS | -137.2 dBFS | 329 s |
| feedthrough_10b | ss 1.08 V 0 C | -135.0 dBFS | -135.4 dBFS | 361 s |
| feedthrough_10b | ff 1.32 V 0 C | -137.2 dBFS | -138.2 dBFS | 370 s |
| feedthrough_8b | ss 1.08 V 0 C | -123.2 dBFS | stopped | 427 s |
| feedthrough_8b | tt | -124.2 dBFS | -124.2 dBFS | 444 s |
| feedthrough_8b | ss 1.08 V 85 C | -121.8 dBFS | -122.0 dBFS | 446 s |
| feedthrough_8b | ff 1.32 V 0 C | -124.6 dBFS | -125.0 dBFS | 514 s |

The limit is -48 dBFS (stretch -60 dBFS). Run times are wall times with two runs in parallel on the shared
machine.

The figures sit far below anything the solver resolves. -136.5 dBFS is a peak difference of 60 nV between
the copies' residues, against 55 nV at trtol 20, while a node's voltage tolerance is 1 uV plus 1e-3 of its
value. The largest moves, 0.7 dB at tt and 1.0 dB at ff 1.32 V 0 C in the 10-bit mode, are therefore
solver noise, and the 8-bit figures moved by 0.4 dB or less. Both rows keep more than 70 dB of margin.

The feedthrough runs take longer at trtol 7. At tt the 10-bit run took 329 s against 248 s and the monitor
run 444 s against 345 s, where the trtol 20 runs are those with the 20 fF line capacitors above, also two in
parallel.

The offset bench, whose short stage deck now also runs at trtol 7, still meets its row at ss 1.08 V 85 C:
no tested period fails at code 14 or 15 in either polarity (`signoff sim signoff/lazmdac.toml offset
--corner ss_hot --samples 0`, schematic, 286 s).

## Open

- The settling and common-mode step tables of the make targets that use measure.cycle, and the datasheet's
  comparison with and without the cross dummies, were made at trtol 20 and were not rerun.
- The AC benches (stability, booster) do not depend on trtol and were not rerun.
