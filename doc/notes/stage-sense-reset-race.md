# Stage: the sense comparator lost the start of every tested step

## What failed

With the common-mode kick removed, the 10-bit mode still found no passing code at tt, although the tested
steps at codes 14 and 15 reached +-0.400 V by mid-phi2. The sense comparator's output stayed low in every
tested cycle.

## Cause

The sense comparator autozeroes its summing nodes while its reset is high, and its reset came from phi1 and
the calibration flag through one AND gate. phi2 rises about as many gates after phi1 falls, so the two raced,
and the autozero was still closed when the residue began to move. The first 80 mV of every step was absorbed,
which left the comparator short of its 0.76 V step for every code.

## Fix

The reset ends with phi1e, 0.18 ns before phi1 falls. The presets still hold the outputs then, so the
autozero captures the preset level and opens before phi2 starts.

## Later change

Ended with phi1e, the reset still came after the next stage's sampling switches had closed and shared the
preset outputs with their reset capacitors. It now ends two gates after ph1 from the logic (design note
"Sense: the autozero stored the next stage's share, and the stop at ss 85 C").
