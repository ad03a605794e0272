# CMFB: the next stage's opening kick sets the monitor-mode common mode

## What failed

In the clean-clone CI run the monitor mode's tested common-mode error at mid-phi2 was 29.13 mV at ff 1.32 V 0 C
against 25 mV, and 21.0 mV to 23.5 mV at the other corners.

## Reproduction

Short stage deck at ff 1.32 V 0 C in the monitor mode, with the wake and then code 7, where that corner's
search starts (`python3 -m measure.cycle --corner ff_cold --mode 8b --codes 7 --wake 12 --inputs ""`,
schematic, with the clamps and bias of the note on the monitor-mode residue). The first tested period at code 7
sits at 0.6292 V at mid-phi2, 29.2 mV high. It is made of two parts.

- The steady common mode is high. At the end of the wake at code 15 every phi2 sits at 0.6217 V, and at tt
  (`--codes 10`, before that note's change) at 0.619 V to 0.621 V.
- The 15 to 7 step of the search is not absorbed within the four settling periods. Those periods read 0.852 V,
  0.651 V, 0.649 V and 0.637 V, so the first tested period carries about 8 mV more than the steady value.

The search order of that corner (`--codes 7,3,5,4,6`, run before the bias change) gives 0.6298 V in the same
period and at most 0.6207 V in every later tested period.

## Cause of the steady part

The next stage opens its sampling switches 0.05 ns to 0.15 ns after the edge that ends our tick 3. Our drivers
learn of that edge from the logic's ph1, 0.22 ns after it, so the CMFB's sense switches are still closed
when the kick arrives. At ff 1.32 V 0 C the output common mode falls from 0.6225 V to 0.5933 V within 0.15 ns,
and vcmfb follows through the sense capacitors from 1.0388 V to 1.0347 V before they open. At tt the outputs
fall from 0.6174 V to 0.5914 V and vcmfb from 0.8928 V to 0.8890 V.

The loop therefore holds the common mode at the instant its sense switches open, after the kick, at vcm plus
the replica offset. At ff 1.32 V 0 C the end of phi2 is 22.4 mV high, of which vcmfb less vbpl gives 4.0 mV.
The remaining 18.4 mV is the kick. In the 10-bit mode the same kick acts, but mid-phi2 comes before the
common mode has risen all the way, which is why that mode's figure is smaller.

A diagnostic run of the same deck with the next stage opening 1.15 ns after the edge instead of 0.15 ns,
after our sense switches have opened, gives 0.6054 V in the steady phi2 (the replica offset alone) and 0.6145 V
in the first tested period at code 7, against 0.6217 V and 0.6292 V.

## Attempts

1. A dummy transmission gate on vcmfb, as wide as one sense switch and driven in antiphase, to take back the
   sense switches' channel charge: no change (0.6217 V steady and 0.6295 V at the first tested period, against
   0.6217 V and 0.6292 V). The sense switches' own charge is not the cause, and the dummy was removed.

## What would mend it

- End the CMFB's sensing before the next stage opens. No driver signal moves before the period edge in a normal
  period. A logic output that ends the sensing at the tick 3 edge would also make the loop hold the very
  instant that the row judges. The d_cosim link already carries 32 outputs, the most that its shim passes, so
  this needs an output shared with another signal or a second link.
- A reset level lowered by the kick would centre the monitor mode, but it moves the 10-bit mode the same way,
  where the code-7 step at ss 1.08 V 85 C already sags by tens of millivolts, and the kick depends on the
  next stage's switches.

Neither was done. The row stays pending.
