# Comparator: the previous decision reached the next phi2

## What failed

Each comparator's set-reset latch kept its decision through phi1, and the drivers selected the sub-DAC from hi and lo directly. In the short stage deck at tt (code 7, 16 wake periods), lo still held the previous D = -1 when the next phi2 began, and the sub-DAC for D = -1 was selected again before the comparators had decided. cmp_clk rises about 7 gate delays after l_ph1 falls and the sub-DAC switches turn on about 8 gate delays after that, while a decision 1 mV from a threshold takes 0.38 ns at tt and 0.79 ns at ss, 1.08 V, 0 C.

## Cause

The bottom plates are both the sub-DAC's nodes and the comparators' inputs. An old D = +1 drives samp_p - samp_n towards +Vref while the hi comparator is still regenerating, so a stale decision pushes a slow comparator towards repeating it. A latch that has been cleared is no better as a select, because two cleared latches read as D = 0.

## Fix

The set-reset latch is replaced by a pair of cross-coupled NAND gates behind the StrongARM's output inverters. Both outputs (q and qn) are low while the StrongARM resets, which is exactly while phi1e is high, so no decision survives into phi2. The first output to rise locks the other out, so q or qn high means that the comparator has resolved, and the two wires together are its decided flag.

The drivers turn on a sub-DAC switch in a conversion only from a pair of decided comparators, with no deadline:

| hi, hi_n | lo, lo_n | Switch |
|---|---|---|
| 1, 0 | 0, 1 | dacp (D = +1) |
| 0, 1 | 1, 0 | dacn (D = -1) |
| 0, 1 | 0, 1 | dacz (D = 0) |
| 1, 0 | 1, 0 | dacz (D = 0, as the logic decodes it) |
| either undecided | | none |

Every select is an AND of signals that only rise during phi2, so no switch can turn on and off again. The select uses the same decode as the logic's d, so the sub-DAC and d always agree. A tested cycle still forces D through l_cal and l_pol without waiting.

The output stage keeps the equal inverter loads on both StrongARM outputs, so the threshold is unchanged (95.4 mV at tt from the schematic in the comparator decision bench, 95.5 mV before). Both outputs stay below 0.1 mV during reset after an opposite decision, and the losing output rises by at most 0.9 mV during a decision 1 mV from the threshold (same bench and corner).
