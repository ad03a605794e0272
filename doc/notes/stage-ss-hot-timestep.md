# Stage: the transient stops at ss 1.08 V 85 C (open)

## What fails

At ss, 1.08 V, 85 C the stage bench stops at 1.21 us with "timestep too small" (time step 6e-21 s, no node
named), so the corner gives no stage figure. The stop is the same with rshunt = 1e12 ohm on every node. The
waveform up to the stop puts it in period 45 of the 10-bit segment, the second tested period of the fourth
search step, about 0.7 ns after the sense comparator's strobe. The outputs are then at 0.43 V and 0.81 V,
settled, and the preceding tested periods of that step ran normally.

Mismatch sample 10 at tt stops at the same place (1.21 us), and sample 5 at 17.97 us, in the tick-3 strobe
of a tested period of the monitor-mode search (period 39 of that segment). The search bench's deck at ss_hot,
which is the stage deck without the mode change, stops at the same instant.

## What is known

- tt, ss 1.08 V 0 C and ff 1.32 V 0 C run to the end with the same netlist and options
  (method gear, reltol 1e-3, xtrtol 7).
- The sense comparator's supply header is switched off by its own decision (the active latch), while the
  autozeroed inverters that it cuts drive the StrongARM's inputs. That loop acts exactly while the latch
  regenerates, so it is the first suspect.

## Next steps

Rerun the ss_hot stage deck to 1.2 us with the sense's internal nodes saved, and try the differential sense
with a tail, which has no such loop.
