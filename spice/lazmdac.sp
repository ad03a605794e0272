.include core.sp
.include bias.sp
.include comparator.sp
.include sense.sp
.include drivers.sp

* ANALOG STAGE
.subckt lazmdac_analog inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias
+ l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ hi lo settled vdd vss
XDRV l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ hi hi_n lo lo_n s_res s_sen s_cf s_top s_flip s_short s_prep s_pren s_prep_b s_pren_b dacp dacn dacz dacp_b dacn_b cmp_clk
+ sns_rst sns_clk sns_pol sns_en b_en b_msel b_t1 b_t2 b_t3 b_t4 b_t5 b_t6 b_t7 b_t8 b_t9 b_t10 b_t11 b_t12 b_t13 b_t14 b_t15 vdd vss drivers
XBIAS ibias b_en b_msel b_t1 b_t2 b_t3 b_t4 b_t5 b_t6 b_t7 b_t8 b_t9 b_t10 b_t11 b_t12 b_t13 b_t14 b_t15
+ vbn vbnc vbpc vbpl vcmi vdd vss bias
XCORE inp_res inn_res inp_sen inn_sen outp outn outp outn samp_p samp_n vcm vrefp vrefn vbn vbnc vbpc vbpl vcmi
+ s_res s_sen s_cf s_top s_flip s_short s_prep s_pren s_prep_b s_pren_b dacp dacn dacz dacp_b dacn_b s_cf s_flip vdd vss core
XHI samp_p samp_n vrefp vrefn cmp_clk hi hi_n vdd vss comparator
XLO samp_n samp_p vrefp vrefn cmp_clk lo lo_n vdd vss comparator
XSNS outp outn vrefp vrefn vcm sns_pol sns_rst sns_clk sns_en settled vdd vss sense
.ends lazmdac_analog

* LOGIC LINK
* Input vector: sync clk4x pd mode hi lo settled sweep sel1 sel0. Output vector: ph1 cal pol strobe en msel,
* t1_n to t15_n (inverted tail bits), d1 d0, code3 to code0, done and the selected obs nibble, most significant bit first.
.model lazmdac_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model lazmdac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model lazmdac_logic d_cosim(simulation="$ROOT/build/rtl/lazmdac_cosim.so" delay=150p)
* A second instance in one deck needs its own copy of the library, because the Verilator shim keeps
* its outputs in a static array that all instances of one library share.
.model lazmdac_logic_second d_cosim(simulation="$ROOT/build/rtl/lazmdac_cosim_second.so" delay=150p irreversible=2)

.subckt lazmdac inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias clk4x mode pd sync sweep sel1 sel0
+ d1 d0 code3 code2 code1 code0 done obs3 obs2 obs1 obs0 vdd vss
XAN inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias
+ l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ hi lo settled vdd vss lazmdac_analog
AIN [sync clk4x pd mode hi lo settled sweep sel1 sel0] [d_sync d_clk d_pd d_mode d_hi d_lo d_settled d_sweep d_sel1 d_sel0] lazmdac_in
ALOGIC [d_sync d_clk d_pd d_mode d_hi d_lo d_settled d_sweep d_sel1 d_sel0]
+ [d_ph1 d_cal d_pol d_strobe d_en d_msel d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15
+ d_d1 d_d0 d_code3 d_code2 d_code1 d_code0 d_done d_obs3 d_obs2 d_obs1 d_obs0] lazmdac_logic
AOUT [d_ph1 d_cal d_pol d_strobe d_en d_msel d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15
+ d_d1 d_d0 d_code3 d_code2 d_code1 d_code0 d_done d_obs3 d_obs2 d_obs1 d_obs0]
+ [l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ d1 d0 code3 code2 code1 code0 done obs3 obs2 obs1 obs0] lazmdac_out
.ends lazmdac

.subckt lazmdac_second inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias clk4x mode pd sync sweep sel1 sel0
+ d1 d0 code3 code2 code1 code0 done obs3 obs2 obs1 obs0 vdd vss
XAN inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias
+ l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ hi lo settled vdd vss lazmdac_analog
AIN [sync clk4x pd mode hi lo settled sweep sel1 sel0] [d_sync d_clk d_pd d_mode d_hi d_lo d_settled d_sweep d_sel1 d_sel0] lazmdac_in
ALOGIC [d_sync d_clk d_pd d_mode d_hi d_lo d_settled d_sweep d_sel1 d_sel0]
+ [d_ph1 d_cal d_pol d_strobe d_en d_msel d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15
+ d_d1 d_d0 d_code3 d_code2 d_code1 d_code0 d_done d_obs3 d_obs2 d_obs1 d_obs0] lazmdac_logic_second
AOUT [d_ph1 d_cal d_pol d_strobe d_en d_msel d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_t15
+ d_d1 d_d0 d_code3 d_code2 d_code1 d_code0 d_done d_obs3 d_obs2 d_obs1 d_obs0]
+ [l_ph1 l_cal l_pol l_strobe l_en l_msel l_t1_n l_t2_n l_t3_n l_t4_n l_t5_n l_t6_n l_t7_n l_t8_n l_t9_n l_t10_n l_t11_n l_t12_n l_t13_n l_t14_n l_t15_n
+ d1 d0 code3 code2 code1 code0 done obs3 obs2 obs1 obs0] lazmdac_out
.ends lazmdac_second
