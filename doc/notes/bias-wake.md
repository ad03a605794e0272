# Bias: late and overshooting wake

## What failed

The short stage deck at tt (`--codes 15,7 --wake 16`) drew 54 uA to 71 uA through wake period 7 and then
98 uA, 187 uA, 425 uA and 946 uA in periods 8 to 11. The bias block alone with the OTA (cm_wake, every node
at 0 V, code 15) showed the tail at 0.4 % of its final current after 4 periods (100 ns) and a peak 303 % above
it. In the monitor mode the peak was 776 % above the final current.

## Cause

Three nodes were slow, one after the other.

- The 10 uA from the ibias pin charged the gates of the monitor-mode mirror units (720 um2) in the 10-bit mode
  as well, because only their drains were switched. ibias and in_mid took about 250 ns.
- pref carries about 2.5 pF of DAC gates and was fed 1.25 uA, so it needed about 200 ns more.
- vcmi, with its 1 pF in the core, waits for pscale, and pscale waits for vcmi through its cascode. While vcmi
  is low the tail replica's cascode cannot conduct, so vbn climbs to 0.5 V to 0.7 V with the replica tail in
  triode, where its gate barely controls its current. When vcmi arrives the OTA tail, 16 times the replica,
  follows its own Vds at once, while vbn comes down only slowly.

## Fix

- The monitor units' gates are switched off the mirror and held at ground in the 10-bit mode.
- Four mirror units (5 uA) feed pref, with the pref diode four times wider, so the DAC currents are unchanged.
- A detector on vcmi (a weak inverter) turns on an NMOS follower from vdd while vcmi is below about 0.3 V, which
  lifts vcmi within a few ns of the wake. The lowest vcmi in use is 0.39 V (monitor mode, code 0, ff 0 C), where
  the detector output stays below 15 mV and the follower is off.

bias_code gives the same currents as before at tt, ss 0 C and ff 0 C (tt: 16.1 uA and 258 uA at codes 0 and 15,
step ratio 1.203). At ss 0 C: 15.5 uA and 247 uA, 1.203. At ff 0 C: 16.6 uA and 270 uA, 1.204.

## Results

From the schematic, cm_wake at tt.

| Figure | 10-bit mode | Monitor mode |
|---|---|---|
| Tail after 4 periods, against final | 1.28 | 1.006 |
| Tail after 8 periods, against final | 1.002 | 1.000 |
| Peak above final | 76 % | 8.3 % |

In the short stage deck at tt the phi2 common mode is within 10 mV of vcm from wake period 8 on.

## Still open

The 10-bit wake still overshoots by 76 % for about 40 ns, because vcmi stops near 0.38 V after the follower
and vbn climbs while it waits for pscale. A replica path with its gate on ibias in parallel with the
replica cascode held vbn down and cut the peak to 2.6 %, but at code 0 ibias sits 86 mV above vcmi. That path
then carried most of the replica current and raised the replica tail's Vds, which cut the code 0 tail by 7 % at
tt and 16 % at ss 0 C, and the operating point at code 7 failed at ss 0 C. It was removed. A follower that
lifts vcmi nearer its working level would need a trip above the 0.39 V in use in the monitor mode, so it would
have to depend on the mode.
