# Layout: the first core wiring loaded the summing nodes

## What failed

The first complete core was DRC and LVS clean, but Magic's extraction found 8.47 pF of wiring capacitance in
it. sum_p carried 52 fF, of which 7.7 fF went to outp and 6.5 fF to the CMFB plate botp, and inn_res coupled
16 fF to samp_n against under 2 fF to samp_p. core_stability on that extraction gave a worst pm_diff_core of
62.4° at ss_hot, against 78.7° to 80.9° worst a corner on the schematic with estimated wire loads
(`signoff run signoff/core.toml`, all four corners).

## Cause

Every net was joined on a Metal4 spine at the right edge of the core, so each Metal3 channel track ran from
its pins to that edge, beside whatever track the channel order put next to it. The CMFB sense capacitors sat
in the Cs and Cf row, which brought outp and the CMFB plates into the channel of the summing nodes.

## Fix

- Each net's spine now sits near the middle of its pins, and the tracks of a channel are packed by left edge,
  so a track is only as long as its pins need.
- The summing, sampling and Cf-plate nets and the four input lines are quiet nets. No other track runs beside
  one along its span (none within two tracks of a summing node), and other spines keep 3 um from its spine.
- The CMFB and vcmi capacitors left the Cs and Cf row for the switch row, and the top-plate switches sit
  between the two Cs and Cf arrays, so the summing nodes appear only in that row's channel and at the pair's
  gates.
- Rows are centred on the core's axis, so the two halves' spines fall mirrored, and the items of a row stand
  with their tops in line, so no pin wire runs far beside another.
- One empty track separates each channel from the next. Without it sum_n, on the first track of the pair's
  gate channel, ran 33 um beside the vss track at the top of the capacitors' channel and carried 3 fF more than
  sum_p, since the neighbour rule holds only within a channel.

The extraction of the changed core gives 2.11 pF in all and 25.6 fF and 26.3 fF on the summing nodes, none of
it to an input line or to outp. Each input line couples to samp_p and samp_n within 1.1 fF of each other. Its
worst pm_diff_core is 76.3° at ff_cold (same command).
