Bias wake from every node at 0 V, tail code 15 in both modes, against the settled tail current
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/ota.sp
.include ../spice/bias.sp
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Ben en 0 v=v(vdd)
Vmode mode 0 0
Bmsel msel 0 v=v(vdd)*v(mode)
Bt t15 0 v=v(vdd)
XBIAS ibias en msel t15 t15 t15 t15 t15 t15 t15 t15 t15 t15 t15 t15 t15 t15 t15 vbn vbnc vbpc vbpl vcmi vdd 0 bias
XDCM vcmi 0 cap_cmim w=25.8u l=25.8u  $ the core's 1 pF on vcmi

* OTA WITH ITS INPUTS AT VCMI AND ITS OUTPUTS HELD AT VCM
XOTA vcmi vcmi outp outn vbn vbnc vbpc vcmfb vdd 0 ota
Vop outp 0 0.6
Von outn 0 0.6
Bfb vcmfb 0 v=v(vbpl)

* TAIL CURRENT PROBE
* A copy of the OTA tail with its gate, source and drain voltages
Etail tcopy 0 xota.tail 0 1
Vtail tcopy tdrain 0
XTAIL tdrain vbn 0 0 sg13_lv_nmos w=200u l=0.2u ng=64

.control
set num_threads=1
save vtail#branch

* 10-BIT MODE, 16 PERIODS OF 25 NS
tran 0.25n 400n uic
let itail = 1e6*i(vtail)
let final = itail[length(itail)-1]
let peak = vecmax(itail)
meas tran i4 find i(vtail) at=100n
meas tran i8 find i(vtail) at=200n
let ratio4 = 1e6*i4/final
let ratio8 = 1e6*i8/final
let overshoot = 100*(peak/final-1)
echo "wake_final_ua = $&final"
echo "wake_period4_ratio = $&ratio4"
echo "wake_period8_ratio = $&ratio8"
echo "wake_overshoot_pct = $&overshoot"

* MONITOR MODE, 16 PERIODS OF 400 NS
alter vmode dc=1
tran 4n 6.4u uic
let itail = 1e6*i(vtail)
let final = itail[length(itail)-1]
let peak = vecmax(itail)
meas tran i4 find i(vtail) at=1.6u
meas tran i8 find i(vtail) at=3.2u
let ratio4 = 1e6*i4/final
let ratio8 = 1e6*i8/final
let overshoot = 100*(peak/final-1)
echo "wake_mon_final_ua = $&final"
echo "wake_mon_period4_ratio = $&ratio4"
echo "wake_mon_period8_ratio = $&ratio8"
echo "wake_mon_overshoot_pct = $&overshoot"
.endc
.end
