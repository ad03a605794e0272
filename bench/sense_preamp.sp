sense preamplifier gain, time constant and lag
* With vrefp = vrefn the reference step is zero, so after the autozero the preamplifier sits at its
* stored balance and a small residue keeps it linear. The strobe never comes, so the latch inputs only
* follow the preamplifier. Gain and time are from the residue (outp - outn) to lat_a - lat_b.
.param vdd=1.2
.param test=0
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/bootstrap.sp
.include ../spice/sense.sp
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refp_source 0 0.8
Vrefn refn_source 0 0.8
Vcm vcm_source 0 0.6
Rrefp refp_source vrefp 20
Rrefn refn_source vrefn 20
Rcm vcm_source vcm 20

* RESIDUE
* test 0: a 4 mV step at 6 ns with a 10 ps edge. test 1: -10 mV at 5.2 ns, then from 5.8 ns a ramp of
* 29 mV/ns, which crosses zero at 6.1448 ns, when both the step and the ramp's start have settled.
Vres res 0 pwl(0 0 5.2n 0 5.21n {test > 0.5 ? -10m : 0} 5.8n {test > 0.5 ? -10m : 0} 6n {test > 0.5 ? -4.2m : 0} 6.01n {test > 0.5 ? -3.91m : 4m} 9n {test > 0.5 ? 82.8m : 4m})
Boutp outp 0 v = 0.4 + v(res) / 2
Boutn outn 0 v = 0.8 - v(res) / 2

* CONTROLS
Vpol pol 0 {vdd}
Vrst rst_source 0 pwl(0 {vdd} 5n {vdd} 5.08n 0)
Rrst rst_source rst 200
Vclk clk 0 0
Ven en_source 0 pwl(0 0 0.2n 0 0.28n {vdd})
Ren en_source en 200

Xsense outp outn vrefp vrefn vcm pol rst clk en q vdd vss sense
Cq q 0 10f

.tran 5p 9n
.save v(res) v(xsense.lat_a) v(xsense.lat_b) i(vdd)

.control
set num_threads=1
let preamp_gain = 0
let preamp_t63_ns = 0
let preamp_lag_ns = 0
let sense_supply_ua = 0

* STEP
alterparam test = 0
reset
run
let lat = v(xsense.lat_a) - v(xsense.lat_b)
meas tran zero find lat at=5.95n
meas tran settled find lat at=8.5n
let preamp_gain = (zero - settled) / 4m
let level = zero + 0.632 * (settled - zero)
meas tran t63 when lat=$&level cross=1 from=6n
let preamp_t63_ns = 1e9 * (t63 - 6.005n)
meas tran supply avg i(vdd) from=8.5n to=9n
let sense_supply_ua = -1e6 * supply
destroy

* RAMP
alterparam test = 1
reset
run
let lat = v(xsense.lat_a) - v(xsense.lat_b)
meas tran zero find lat at=5.19n
meas tran tcross when lat=$&zero cross=1 from=5.9n to=6.6n
let preamp_lag_ns = 1e9 * (tcross - 6.1448n)
destroy

print preamp_gain
print preamp_t63_ns
print preamp_lag_ns
print sense_supply_ua
.endc
.end
