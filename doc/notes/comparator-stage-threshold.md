# Comparator: the threshold in the stage is not the bench threshold

## What failed

In the stage, inputs beyond the thresholds found by the comparator decision bench were decided as D = 0. All figures below are from the schematic.

| Deck, corner | Bench threshold | Inputs decided as D = 0 |
|---|---|---|
| Short stage deck, tt, code 7 | 95.4 mV | +110 mV, -110 mV |
| Sub-DAC wait bench, tt | 95.4 mV | every case from ±94.4 mV to ±96.4 mV |
| Sub-DAC wait bench, ss, 1.08 V, 0 C | 105.5 mV | every case from ±104.5 mV to ±106.5 mV |

The same happened before the latches were cleared in reset, so it is not caused by the stale decision.

## Cause

At the strobe the top plates are already open, so each bottom plate is held only by the stage-2 source through about 500 ohm and the input switch, and sees little capacitance of its own, because Cs and Cf end on a floating summing node. Both comparators pull the higher bottom plate down when they strobe, because in each of them the input device on that plate carries the larger current and its drain falls first. In the sub-DAC wait bench at tt the differential input fell from 96.4 mV to 86.8 mV within 50 ps of cmp_clk.

The input switches then open about one gate delay after cmp_clk (s_cf crosses vdd/2 41 ps after cmp_clk at tt in the short stage deck), while the comparators are still deciding. The floating bottom plates and summing nodes fall by about 0.33 V in common mode within 0.35 ns, and the differential shrinks from 110 mV to 59 mV. The StrongARM input pair is almost off at 0.27 V, so the decision is finished by the latch on an input that no longer represents the sample.

## What was tried

Both trials below were run in the sub-DAC wait bench at tt on scratch copies of the drivers. Neither is in the design.

- Holding s_cf high until both comparators had decided still gave D = 0 at ±96.4 mV. It also cannot work at ss, because the stage-2 source returns to vcm 1 ns after the tick-2 edge, and a decision 1 mV from the threshold takes 0.76 ns there after cmp_clk.
- Strobing two gate delays earlier, so that the input switches stayed closed for about 0.1 ns of the decision, also gave D = 0 at ±96.4 mV, since the 10 mV kick arrives before the input switches open.

## Status

Open. The threshold seen by the stage needs either less kickback from the comparators (neutralization of the input pair's gate-drain capacitance, or smaller input devices), or a bottom-plate node that is held more firmly during the decision. The sub-DAC wait bench still shows that the sub-DAC switches once per phi2 and agrees with d. Its cases only reach the stage threshold once the comparator bench reproduces the stage's load on the inputs.
