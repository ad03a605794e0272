lazmdac feedthrough, 10-bit mode at 40 MS/s, a full-scale 19 MHz sine on the sensor pair of copy A
.include ../spice/lazmdac.sp
.include nextstage.sp
.include feedthrough_10b_stimulus.inc
.param vdd=1.2

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 0.8
VREFN refn_src 0 0.4
VVCM vcm_src 0 0.6

* Each copy has its own reference network, so a disturbance that copy A puts on its references
* cannot reach copy B and cancel in the difference.
RREFPA refp_src vrefp_a 20
RREFNA refn_src vrefn_a 20
RVCMA vcm_src vcm_a 20
RREFPB refp_src vrefp_b 20
RREFNB refn_src vrefn_b 20
RVCMB vcm_src vcm_b 20
IBIASA 0 ibias_a 10u
IBIASB 0 ibias_b 10u

* LOGIC LEVELS
* Both copies convert at one tail code with no calibration cycle, first the top code and then the
* lowest. The phases come from the bench at the logic's timing, so the run needs no search and both
* copies see the same edges.
VCAL l_cal 0 0
VPOL l_pol 0 0
VSTROBE l_strobe 0 0
VEN l_en 0 {vdd}
VMSEL l_msel 0 0
.param code_bottom=0
VCODE l_code 0 {code_bottom*vdd}

* DISTURBANCE
VSINP sine_p 0 sin(0.6 0.2 19meg)
VSINN sine_n 0 sin(0.6 -0.2 19meg)

* COPY A, SINE ON THE SENSOR PAIR
RRPA src_rp inp_res_a 500
RRNA src_rn inn_res_a 500
RSPA sine_p inp_sen_a 2k
RSNA sine_n inn_sen_a 2k

* COPY B, SENSOR PAIR QUIET
RRPB src_rp inp_res_b 500
RRNB src_rn inn_res_b 500
RSPB src_sp inp_sen_b 2k
RSNB src_sn inn_sen_b 2k

XA inp_res_a inn_res_a inp_sen_a inn_sen_a outp_a outn_a vrefp_a vrefn_a vcm_a ibias_a
+ l_ph1 l_cal l_pol l_strobe l_en l_msel l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code
+ hi_a lo_a settled_a vdd 0 lazmdac_analog
XNA outp_a outn_a holdp_a holdn_a vcm_a nxs nxr vdd 0 nextstage
XB inp_res_b inn_res_b inp_sen_b inn_sen_b outp_b outn_b vrefp_b vrefn_b vcm_b ibias_b
+ l_ph1 l_cal l_pol l_strobe l_en l_msel l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code l_code
+ hi_b lo_b settled_b vdd 0 lazmdac_analog
XNB outp_b outn_b holdp_b holdn_b vcm_b nxs nxr vdd 0 nextstage

* the run starts from zero, as at power-up: a switched-capacitor stage has no DC operating point
.tran 50p {tstop} 0 5n uic
.control
set num_threads=1
save holdp_a holdn_a holdp_b holdn_b l_ph1
run
wrdata feedthrough_top.txt holdp_a holdn_a holdp_b holdn_b l_ph1
alterparam code_bottom=1
reset
run
wrdata feedthrough_bottom.txt holdp_a holdn_a holdp_b holdn_b l_ph1
.endc
.end
