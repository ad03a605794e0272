# CMFB: output common mode sits above vcm with the phases running

## What failed

In a scratch transient with the OTA, the bias, the CMFB with its bootstraps and the phi2 network, ph1 and ph2
at 40 MS/s, the outputs shorted to vcm in ph1 and code 15, the output common mode in phi2 settled at 0.614 V
(tt), 0.620 V (ss 85 C), 0.628 V (ss 0 C) and 0.612 V (ff 0 C), against 0.600 V. The DC stand-in in ota_gain
gives 2 mV to 5 mV.

## Cause

Part is the vbpl replica (2 mV to 5 mV) and part is charge that the switches leave on the 7.5 fF refresh caps.
Halving the switch widths to the minimum moved the offset by only 2 mV to 3 mV, so most of it is not channel
charge. The scratch deck does not reset the summing nodes in phi1, so it moves the OTA's input common mode
from cycle to cycle, and part of the offset may come from that.

## Status

The refresh capacitors are gone (see the note on the code step). With the sense capacitors reset to vbpl in
every phi1, the short stage deck gives 0.609 V to 0.613 V in phi2 at code 15 at tt and 0.585 V to 0.600 V at
ss 85 C, which is the replica offset of 2 mV to 5 mV (cm_balance) plus about 6 mV of switch charge.
