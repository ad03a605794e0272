lazmdac controller in d_cosim, calibration with settled held high

.param vdd=1.2
.param tick=6.25n
.param release=60n
.param edge=100p
.param tstop=1.6u
.options noinit
.csparam vdd={vdd}
.csparam tick={tick}
.csparam tstop={tstop}

* SOURCES
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tick/2} {edge} {edge} {tick/2-edge} {tick})
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vmode mode 0 0
vsettled settled 0 {vdd}
vlow low 0 0

* INTO THE LOGIC
ain [low clk pd mode low low settled low low low]
+ [d_sync d_clk d_pd d_mode d_hi d_lo d_settled d_sweep d_sel1 d_sel0] in_bridge
.model in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

* LOGIC
* The delay is the clock-to-output time of the registered outputs.
alogic [d_sync d_clk d_pd d_mode d_hi d_lo d_settled d_sweep d_sel1 d_sel0]
+ [d_ph1 d_cal d_pol d_strobe d_en d_msel
+  d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15
+  d_d1 d_d0 d_code3 d_code2 d_code1 d_code0 d_done d_obs3 d_obs2 d_obs1 d_obs0] lazmdac_logic
.model lazmdac_logic d_cosim(simulation="$ROOT/build/rtl/lazmdac_cosim.so" delay=150p)

* OUT OF THE LOGIC
aout [d_ph1 d_cal d_pol d_strobe d_en d_msel
+  d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15
+  d_d1 d_d0 d_code3 d_code2 d_code1 d_code0 d_done d_obs3 d_obs2 d_obs1 d_obs0]
+ [ph1 cal pol strobe en msel t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+  d1 d0 code3 code2 code1 code0 done obs3 obs2 obs1 obs0] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

.control
set num_threads=1
save pd done en t1 t2 t15 code3 code2 code1 code0 obs3 obs2 obs1 obs0
tran 50p $&tstop

* MEASUREMENTS
let half = vdd / 2
let late = tstop - tick
meas tran t_release when v(pd)=$&half fall=1
meas tran t_done when v(done)=$&half rise=1
meas tran done_level find v(done) at=$&late
meas tran en_level find v(en) at=$&late
meas tran c3 find v(code3) at=$&late
meas tran c2 find v(code2) at=$&late
meas tran c1 find v(code1) at=$&late
meas tran c0 find v(code0) at=$&late
meas tran o3 find v(obs3) at=$&late
meas tran o2 find v(obs2) at=$&late
meas tran o1 find v(obs1) at=$&late
meas tran o0 find v(obs0) at=$&late
meas tran low_tail find v(t1) at=$&late
meas tran second_tail find v(t2) at=$&late
meas tran top_tail find v(t15) at=$&late

* All codes pass, so the search result is 0 and the stage converts with code 1. The tail bits leave
* the logic inverted, so code 1 shows t1 low and t2 to t15 high.
let cal_clocks = (t_done - t_release) / (4 * tick)
let code_value = 8 * (c3 gt half) + 4 * (c2 gt half) + 2 * (c1 gt half) + (c0 gt half)
let result_value = 8 * (o3 gt half) + 4 * (o2 gt half) + 2 * (o1 gt half) + (o0 gt half)
let therm_value = (low_tail lt half) + (second_tail gt half) + (top_tail gt half)
let smoke_errors = (done_level lt half) + (en_level lt half) + (code_value ne 1) + (result_value ne 0) + (therm_value ne 3) + (cal_clocks gt 64)
print cal_clocks
print done_level
print code_value
print result_value
print therm_value
echo "smoke_errors = $&smoke_errors"
quit
.endc

.end
