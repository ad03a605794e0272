# Bootstrap: the top-plate release races the comparator strobe

Every boosted switch of the stage has the same bootstrap, with a 152 fF boost capacitor. The drawn core needs
more boost on its wired gates, and a 390 fF bootstrap on every switch doubled the monitor-mode residue error
at tt (design note "Layout: the drawn core's wiring took the boost from the flip and short gates"). This note
finds why. The split bootstrap that it tried is not in the stage.

## What failed

With the 390 fF bootstrap on every switch, the whole stage bench on the schematic at tt gave a monitor-mode
residue error of 0.210 % FS against 0.090 % FS with the 152 fF bootstrap (design note "Layout: the drawn
core's wiring took the boost from the flip and short gates", section "The resized bootstrap held back").

We read the samples of the two existing tt runs of that bench. The worst judged samples are the three at
±0.99 Vref, where D is ±1. The two function-only samples at ±0.75 Vref, which are not judged, move further.

| Monitor-mode sample, stage bench at tt | 152 fF bootstrap | 390 fF bootstrap |
|---|---|---|
| +0.99 Vref (period 60) | -0.034 % | -0.209 % |
| -0.99 Vref (period 61) | +0.032 % | +0.210 % |
| +0.11 Vref (period 62) | +0.090 % | +0.026 % |
| -0.75 Vref (period 66, not judged) | +0.138 % | +0.278 % |
| -0.99 Vref after the over-range input (period 69) | +0.032 % | +0.208 % |

The input's gain fell from 2.0065 to 2.0018 and the sub-DAC's weight from 1.0071 to 1.0060 of Vref.
In the 10-bit mode both moved much less, and the error there fell from 0.176 % to 0.129 % FS.

## Reproducing it

The short stage deck in the monitor mode, at code 9 with the bench's inputs in the bench's order, shows the
same shift. The figures below are the errors of the held residues, less the mid-scale offset, as the stage bench
computes them, over the judged inputs.

| Short deck, tt, monitor mode | Worst judged | ±0.99 Vref | +0.11 Vref | -0.75 Vref |
|---|---|---|---|---|
| 152 fF bootstrap | 0.106 % | +0.013 % / -0.011 % | +0.106 % | +0.100 % |
| 390 fF bootstrap | 0.160 % | -0.151 % / +0.152 % | +0.052 % | +0.225 % |

## Cause

We then gave the 390 fF bootstrap to one group of instances at a time, with the 152 fF bootstrap on all
others. The top-plate bootstrap alone carries the whole shift. The input switches change nothing. Within the
top-plate bootstrap the larger capacitor causes it, and the larger devices pull the other way.

| Short deck, tt, monitor mode | Worst judged | ±0.99 Vref | Input gain |
|---|---|---|---|
| 152 fF everywhere | 0.106 % | +0.013 % | 2.0077 |
| 390 fF everywhere | 0.160 % | -0.151 % | 2.0037 |
| 390 fF on the four input switches only | 0.107 % | +0.016 % | 2.0078 |
| 390 fF on the top plate only | 0.166 % | -0.157 % | 2.0037 |
| Top plate: 390 fF with the small devices | 0.264 % | -0.254 % | 2.0020 |
| Top plate: 152 fF with the large devices | 0.124 % | +0.066 % | 2.0090 |

The runs of the Cf sampling, sub-DAC, flip, short and sense groups were not completed, since the top plate
alone had shown the whole shift.

The comparators strobe three gates after s_top falls, but the top-plate switches stay on for a while after
that. The bootstrap first grounds its bottom plate, so the gate drops only to the boost level, about 1.3 V,
and the switch still conducts from vcmi. Only the release device then pulls the gate down. With the gate
nodes saved in the short deck at tt, the strobe comes 145 ps after s_top falls. The gate crosses 0.9 V at
231 ps with the 152 fF bootstrap and at 251 ps with the 390 fF one. In between, the StrongARM's kickback moves
the sampling nodes by up to 52 mV differentially, the summing nodes follow through Cs and Cf, and the
top-plate switches draw part of that back from vcmi before they open. The kick depends on the input and on
the decision, so what is left in the sampled charge is a gain and a sub-DAC weight error. The 390 fF
bootstrap releases the gate 20 ps later, so the switches open at another point of the kick's recovery.

A check with the strobe delayed by twelve more inverters, past the release, confirms it. Both bootstraps then
give the same residues, with a worst error of 0.365 % (152 fF) and 0.370 % (390 fF). The error without the
kick is larger. The stage's own output then holds 0.3918 V for the +0.99 Vref input (0.392 V is due), and
the next stage's model adds 0.8 % of the residue when its switches open with their gates at vdd + 0.6 V. At tt
the kick happens to take back most of that 0.8 %. At ss 1.08 V 0 C it takes back less, and the short deck
gives 0.30 % with the 152 fF bootstrap and 0.26 % with the 390 fF one.

The window is narrow. Two more inverters before the comparator clock's buffer, with the 390 fF bootstrap
everywhere, already put the strobe past the release, and the worst error became 0.354 % (0.365 % with four).

## Attempt: a small bootstrap for the top plate

We gave the top-plate switches the 152 fF bootstrap as a second subcircuit, and every other switch the
390 fF one (branch bmon, commit 3a2e2a3), and drew the small bootstrap as a second cell. The top-plate gate
carries two 1 um devices and 17.5 fF of drawn wiring, against 29 fF on the flip and short gates.

`signoff run signoff/core.toml` ends SIGNOFF PASS on the layout with both cells, with pm_diff_core 78.9°
worst and bootstrap_ron 343.5 ohm worst. The core measures 148.7 um x 175.0 um.

This restores the schematic's figures, but not the drawn core at ss 1.08 V 0 C. The short deck of the note on
the drawn core's wiring (10-bit mode, codes 15, 7 and 11) fails there again on the core extracted from this
layout. Giving the top-plate bootstrap in that extracted netlist the 390 fF capacitor and the larger
devices, with its wiring unchanged, brings the holds back.

| Extracted core, ss 1.08 V 0 C, 10-bit mode | Code 15 | Code 15 holds | Code 7 | Code 7 holds | Code 11 | ±0.396 V held |
|---|---|---|---|---|---|---|
| This layout | 84.4 mV | 0.367 V to 0.394 V | 106.9 mV | 0.365 V to 0.393 V | 28.5 mV | +0.369 V, -0.370 V |
| Same, top-plate bootstrap at 390 fF | 22.0 mV | 0.403 V to 0.404 V | 75.6 mV | 0.391 V to 0.408 V | 20.4 mV | +0.393 V, -0.393 V |

The errors are the worst |phi2 common mode at mid-phi2 - 0.6 V| over the tested periods. With 152 fF on
every switch, on the earlier layout of that note (section "Results in the short deck"), the deck held
0.228 V to 0.395 V at code 15 and stopped at 0.93 us. The split is therefore only a step, and it is not in
the stage. The top-plate switch needs both the boost of the 390 fF bootstrap on its drawn gate and the
earlier release of the small one. The lasting mend is a strobe that waits for the top-plate switches to
open, with the next stage's share of the residue then met on its own.

## Results

Short deck on the schematic, worst judged error over the bench's twelve inputs. The monitor mode runs at
code 9 and the 10-bit mode at code 10, the codes that the stage bench calibrates to at tt.

| Short deck, schematic | 152 fF everywhere | 390 fF everywhere | Split |
|---|---|---|---|
| tt, monitor mode | 0.106 % | 0.160 % | 0.104 % |
| tt, 10-bit mode | 0.150 % | 0.096 % | 0.152 % |
| ss 1.08 V 0 C, monitor mode | 0.299 % | 0.258 % | 0.295 % |
| ss 1.08 V 0 C, 10-bit mode | 0.239 % | 0.178 % | 0.204 % |

Whole stage bench on the schematic at tt (`signoff sim signoff/lazmdac.toml stage --corner tt --samples 0`,
20 minutes). Every row of that run is met.

| Figure at tt, schematic | 152 fF everywhere | 390 fF everywhere | Split |
|---|---|---|---|
| Residue error, 40 MS/s / 2.5 MS/s | 0.176 / 0.090 % FS | 0.129 / 0.210 % FS | 0.177 / 0.089 % FS |
| Calibrated code, 10-bit / monitor | 10 / 9 | 10 / 9 | 10 / 9 |
| Tested phi2 common-mode error, 10-bit / monitor | 16.9 / 22.6 mV | 16.2 / 22.2 mV | 16.0 / 22.0 mV |
| Power, 40 MS/s / 2.5 MS/s | 0.270 mW / 15.5 uW | 0.276 mW / 15.9 uW | 0.275 mW / 15.9 uW |

The split brings the monitor mode back to the 152 fF figures and leaves the 10-bit mode where the 152 fF
bootstrap had it. The 390 fF bootstrap on every switch had lowered the 10-bit error from 0.176 % to 0.129 %
FS, and the split gives that back. We did not run the instance swaps in the 10-bit mode, so which instance
lowered it is not known.

## The stage's own output against the held residue

The stage bench judges the residue that the next stage's model holds. We read the stage's own output,
outp - outn, from the saved waveforms of the clean-clone CI run of commit 3b69b48 (schematic), 0.1 ns
before the next stage starts to open, where it has been flat for 2 ns, and put it through the same
error figure. The spice files have not changed since that run.

| Run | Held, 40 MS/s | Own output, 40 MS/s | Held, 2.5 MS/s | Own output, 2.5 MS/s |
|---|---|---|---|---|
| tt | 0.176 % FS | 0.222 % FS | 0.090 % FS | 0.441 % FS |
| ss 1.08 V 85 C | 0.273 % FS | 0.083 % FS | 0.204 % FS | 0.157 % FS |
| ss 1.08 V 0 C | 0.244 % FS | 0.073 % FS | 0.272 % FS | 0.090 % FS |
| ff 1.32 V 0 C | 0.087 % FS | 0.459 % FS | 0.305 % FS | 0.747 % FS |
| tt, mismatch sample 5 | 0.180 % FS | 0.209 % FS | 0.092 % FS | 0.455 % FS |
| tt, mismatch sample 9 | 0.225 % FS | 0.206 % FS | 0.554 % FS | 0.391 % FS |

At tt in the monitor mode the own output of the +0.396 V input is 0.3885 V and that of +0.11 V is
0.2189 V, where 0.392 V and 0.220 V are due, and the next stage's model holds 0.3917 V and 0.2207 V. The
model is a top-plate sampler whose switch gates sit at vdd + 0.6 V, so the charge that its switches leave
on its capacitors follows the residue. The two errors, the kick kept by the late top-plate release and
the model's own, cancel at tt and not at the other corners. The lasting mend needs both: a strobe that
waits for the top-plate switches to open, and a next-stage model that samples on its bottom plates as the
real next stage does, so that what it holds is the stage's output.

A what-if in the short deck at tt in the monitor mode (code 9, inputs +0.396 V, -0.396 V and +0.11 V,
schematic) put a bottom-plate sampler in place of the model: the same capacitors and switches, with the top
plates joined to vcm by switches that open 0.2 ns before the bottom-plate switches, and the held residue read
across the capacitors. It held +0.3876 V and +0.2183 V, where the stage's own outputs were +0.3886 V and
+0.2189 V, against +0.3921 V and +0.2208 V held by the present model in the same deck. The stage's own
error then shows in full, about 0.45 % FS at tt, and it is the kept kick that the strobe's wait would
remove. The what-if is not in the benches.

## Still open

- The stage keeps the 152 fF bootstrap on every switch. The split was run at tt and ss 1.08 V 0 C in the
  short deck and at tt in the whole stage bench only, and the drawn core fails at ss 1.08 V 0 C with it
  (table above). One try at a
  top-plate bootstrap with 390 fF and a faster release (release device 4 um, pass-gate pull-ups 2 um) holds
  the extracted core at ss 1.08 V 0 C (21.4 mV, 76.6 mV and 19.9 mV, ±0.393 V held), but on the schematic
  at tt it releases before the kick and gives 0.333 % in the monitor mode. It was not kept.
- The monitor-mode residue at tt rests on the kick cancelling the next stage's 0.8 % within a window of
  less than two gate delays. Without the kick the short deck gives 0.37 % at tt. The stage bench gave
  0.27 % at ss_cold and 0.31 % at ff_cold in the clean-clone CI run, which is in line with this.
- The held residue depends on the next stage's switch model by about 1 %. A rough what-if with
  behavioural gates at the output + 1.2 V in place of vdd + 0.6 V held 0.3876 V where the stage gave
  0.3918 V, without the kick. It is too crude to tell what a bootstrapped next stage would hold.
- The whole stage bench was run only at tt, and only on the schematic.

## Commands

Each short deck is one run folder with the kit's start-up file and `set num_threads=1`, on a copy of the
SPICE files with the variant's bootstrap instances changed:

```
python3 -m measure.cycle --corner tt --mode 8b --codes 9 --wake 16 --inputs=0,0,0.396,-0.396,0.11,0.09,-0.09,-0.11,-0.3,0.3,0.5,-0.396 > deck.sp
ngspice -b deck.sp
python3 -m measure.cycle_post deck.sp
```

The 10-bit runs use `--mode 10b --codes 10` and the slow ones `--corner ss_cold`. The extracted runs take
`--corner ss_cold --mode 10b --codes 15,7,11 --wake 16 --inputs 0.396,-0.396` on a copy whose core.sp
includes the netlist from `signoff extract signoff/core.toml core`, and for the second row that netlist's
top-plate bootstrap devices resized by hand. The errors come from the held residue half a tick after each
input period ends. The timing runs also saved gt, s_top, cmp_clk, s_cf
and the top-plate bootstrap's plates. The delayed-strobe check put twelve inverters between the second
inverter after s_top and the comparator clock's buffer. The per-sample table of the stage bench comes from
the waveforms of the two tt runs named in the note on the drawn core's wiring.
