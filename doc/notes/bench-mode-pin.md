# Benches: the search and bias-open runs were in the monitor mode

## What failed

The search bench found no passing code in the product search or in the sweep at tt, in the first landing's
CI run and again in a run of this one, so the search row had nothing to compare.

## Cause

The stimulus generator drove the mode pin high 100 ps into every bench without a monitor-mode segment, because
the time of the mode change defaulted to zero. The search and bias-open benches therefore ran the monitor
mode's sixteenth of the tail at the 10-bit clock, where no code can settle.

## Fix

A bench without a monitor segment holds mode low. A test of the generator checks the mode pin of the search,
bias-open and stage benches.

## The logic was missing from the search bench as well

The same runs showed a second fault. The search bench writes its own decks, and signoff fills in $ROOT only
in the decks that it runs itself, so d_cosim was given the bare name $ROOT/build/rtl/lazmdac_cosim.so. It
failed to load, and ngspice went on without the logic, so done never rose and the observe bus read zero. The
bench now writes a copy of the stage netlist with the project's root in place, and any "failed to load" in
its log fails the run.
