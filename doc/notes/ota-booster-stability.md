# OTA: stability of the gain-boost loops

Each of the four cascodes has its own booster loop, closed through the cascode gate (gate_n, gate_p, pgate_n,
pgate_p). A booster whose loop rings, or whose doublet sits below the main loop's closed-loop bandwidth, leaves
a slow tail in the phi2 settling that the mid-phi2 sense does not see and the end-of-phi2 residue does. We
therefore measure each booster loop with the main loop closed in its phi2 network.

## Method

The booster bench (command bench measure.booster_bench) reads the ota subcircuit from the netlist that it is
given, following .include lines, and writes a copy named ota_probe for each loop. In the copy the cascode's
gate terminal is moved to a new net (for example gate_n_cascode), and a 0 V source joins it to the booster's
output. A 0 A current source on the booster side is the only other addition. Both are at zero in DC, so the
operating point is that of the product cell, and the copy is made again from the current netlist in every run.

The deck includes the corner header, the netlist, the probe copy and the phi2 network of the stability bench
(Cs, Cf, the flip switch, the next-stage and sense loads, the CMFB and the DC servos). The stability bench's
break sources at the OTA outputs stay at zero, so the main loop is closed. The loop gain comes from
Middlebrook's double injection at the 0 V source, swept from 10 kHz to 30 GHz at 40 points a decade, at tail
codes 0 and 15 in the 10-bit and the monitor mode.

The margin is the angle between T and -1 where |T| crosses 1, and the worst crossing is kept. The phase is not
unwrapped from DC, because in the monitor mode at code 0 the bench's servos turn the PMOS loop's phase by a
full cycle below its crossing (with both servo resistors 100 times larger the crossing moved by less than
0.2 degrees). The bench exits non-zero when ngspice fails or |T| never falls through 1.

| Figure | Meaning |
|---|---|
| pm_NET_MODE_codeN_deg | phase margin of the loop at NET (mode 10b or mon, code 0 or 15) |
| ugf_NET_MODE_codeN_mhz | frequency at which that loop gain falls through 1 |
| pm_nmos_deg, pm_pmos_deg | worst of the gate_n and gate_p loops, and of the pgate_n and pgate_p loops |
| pm_min_deg | worst of all sixteen |
| ugf_min_mhz | lowest unity-gain frequency of all sixteen |

`make booster-pm` runs the bench at tt, ss_hot, ss_cold and ff_cold with a header and netlist of its own.

## Results

All figures are from the schematic, made by the booster bench (`make booster-pm`) at the corner in each column.
The two sides of every pair agree to 0.01 degree, so one line stands for both.

| Loop and case | tt | ss 85 C | ss 0 C | ff 0 C |
|---|---|---|---|---|
| NMOS, 10-bit, code 0 | 46.7 deg, 60 MHz | 46.2 deg, 57 MHz | 45.1 deg, 71 MHz | 46.6 deg, 62 MHz |
| NMOS, 10-bit, code 15 | 35.9 deg, 526 MHz | 36.4 deg, 497 MHz | 35.1 deg, 571 MHz | 35.1 deg, 545 MHz |
| NMOS, monitor, code 0 | 51.7 deg, 4.2 MHz | 50.6 deg, 4.1 MHz | 50.2 deg, 5.0 MHz | 51.9 deg, 4.3 MHz |
| NMOS, monitor, code 15 | 46.4 deg, 61 MHz | 45.9 deg, 58 MHz | 44.8 deg, 72 MHz | 46.2 deg, 64 MHz |
| PMOS, 10-bit, code 0 | 58.9 deg, 26 MHz | 58.7 deg, 25 MHz | 60.0 deg, 30 MHz | 59.7 deg, 26 MHz |
| PMOS, 10-bit, code 15 | 55.2 deg, 291 MHz | 55.5 deg, 267 MHz | 54.9 deg, 312 MHz | 54.6 deg, 306 MHz |
| PMOS, monitor, code 0 | 58.2 deg, 1.7 MHz | 56.3 deg, 1.7 MHz | 59.4 deg, 2.0 MHz | 60.5 deg, 1.6 MHz |
| PMOS, monitor, code 15 | 59.3 deg, 27 MHz | 59.1 deg, 25 MHz | 60.3 deg, 31 MHz | 60.0 deg, 27 MHz |
| pm_min_deg | 35.9 | 36.4 | 35.1 | 35.1 |

Every loop is short of the 60 degrees that the project requires, the NMOS loops by up to 25 degrees. The booster
crossings are above the main loop's unity gain (268 MHz at tt and code 15 from the stability bench), so the
doublet is not the problem. The problem is the mirror's sense node (sense_n, psense_n), whose pole lies close to
the crossing.

A transient check agrees. In a scratch deck at tt, code 15, 10-bit mode, a 0.2 uA current step into gate_n (the
probe copy's current source) overshot its final value by nearly 100 % and rang at about 600 MHz.

## Proposed change

The change below was measured in a scratch copy of the OTA and is not in the cell.

- The booster mirrors (XBD1, XBM1, XBD2, XBM2 and XPD1, XPM1, XPD2, XPM2) at L = 0.2 um in place of 0.3 um,
  with W scaled by 2/3 (2 um to 1.33 um, 8 um to 5.33 um), which raises the sense-node pole.
- A 100 fF cap_cmim (8.16 um square) from gate_n and from gate_p to vss, which brings the NMOS crossing at
  code 15 down to about 300 MHz.

| Loop and case | tt | ss 85 C | ff 0 C |
|---|---|---|---|
| NMOS, 10-bit, code 0 | 66.5 deg, 31 MHz | 67.9 deg, 27 MHz | 64.7 deg, 34 MHz |
| NMOS, 10-bit, code 15 | 60.8 deg, 307 MHz | 63.0 deg, 271 MHz | 58.3 deg, 343 MHz |
| NMOS, monitor, code 0 | 68.5 deg, 2.0 MHz | 69.4 deg, 1.9 MHz | 67.1 deg, 2.2 MHz |
| NMOS, monitor, code 15 | 66.3 deg, 31 MHz | 67.7 deg, 28 MHz | 64.5 deg, 35 MHz |
| PMOS, 10-bit, code 0 | 64.4 deg, 27 MHz | 64.4 deg, 26 MHz | 65.2 deg, 27 MHz |
| PMOS, 10-bit, code 15 | 61.9 deg, 313 MHz | 62.5 deg, 287 MHz | 61.4 deg, 330 MHz |
| PMOS, monitor, code 0 | 63.6 deg, 1.8 MHz | 62.0 deg, 1.8 MHz | 66.0 deg, 1.6 MHz |
| PMOS, monitor, code 15 | 64.8 deg, 28 MHz | 64.7 deg, 26 MHz | 65.5 deg, 28 MHz |

These figures are from the schematic, made by the booster bench's functions on the scratch copy (gate_n and
pgate_n loops only) at each column's corner. The shorter mirrors cost A0: the ota_gain deck at ss 85 C gives
64.3 dB at both output levels against 66.6 dB without the change (63 dB is required), and the worst Vds margin
drops from 22.5 mV to 20.5 mV.

## Open points

- With the change, the NMOS loop at ff 0 C and code 15 still has 58.3 degrees. A somewhat larger gate cap would
  raise it, but it would also bring the ss 85 C crossing (271 MHz) closer to the main loop's unity gain
  (238 MHz there, from the OTA design summary).
- The change was not run at ss 0 C, not through the stability bench, the phi2 settling transient or the stage
  bench, and not with mismatch.
- The gate cap adds 100 fF to each NMOS cascode gate, which the booster's 1/16 output branch must slew (see the
  note "OTA: slew-limited boosters left a slow settling tail"). That was not checked.
