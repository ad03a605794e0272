# Drivers: input switches opened while the sub-ADC was deciding

## What failed

In the short stage deck at tt (code 7, 40 MS/s) the input switches opened 41 ps after the comparators'
strobe. The bottom plates were then held by nothing but the floating top plates, so the comparators' kickback
and the switches' own charge dropped the plates' common mode by about 0.33 V during regeneration, and an
input of 110 mV was read as 59 mV.

## Cause

phi1 (s_cf) came from the same non-overlap chain as phi1e, only one gate after the comparator clock, while a
decision takes 0.37 ns at tt and 0.76 ns at ss 1.08 V 0 C.

## Fix

s_cf now falls only once both comparators have decided (XD13 takes the decided flag, made from each
comparator's q and qn). phi2 already waits for s_cf, so a late decision only delays the start of settling and
the sub-DAC still follows the latches alone. In the same deck the plates now hold their input until 0.95 ns
after the clk4x edge, s_cf falls at 1.02 ns to 1.09 ns, and the decisions follow the input (D = +1 at
+0.2 V and +0.396 V, D = 0 at +-0.09 V and +-0.11 V). The kickback still lowers the plates' difference by
about 10 % for the first 0.2 ns of regeneration, so the in-stage threshold sits above the bench threshold of
95.4 mV but well within the +-50 mV that the redundancy allows.

Stage 2 of the same design resets its outputs when its output short closes, 0.93 ns after its own tick 0 edge
at tt (our tick 2 edge) plus the switch's turn-on, which the benches' source models by holding until 1 ns
after that edge.
