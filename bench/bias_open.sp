lazmdac with ibias open: power-up at 40 MS/s, done must never rise
.include ../spice/lazmdac.sp
.include nextstage.sp
.include bias_open_stimulus.inc
.param vdd=1.2

VDD vdd 0 {vdd}
VREFP refp_src 0 0.8
VREFN refn_src 0 0.4
VVCM vcm_src 0 0.6
RREFP refp_src vrefp 20
RREFN refn_src vrefn 20
RVCM vcm_src vcm 20

RRP src_rp inp_res 500
RRN src_rn inn_res 500
RSP src_sp inp_sen 2k
RSN src_sn inn_sen 2k

* ibias is left open
XDUT inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias clk4x mode pd sync 0 0 0
+ d1 d0 code3 code2 code1 code0 done obs3 obs2 obs1 obs0 vdd 0 lazmdac
XNEXT outp outn holdp holdn vcm nxs nxr vdd 0 nextstage

* the run starts from zero, as at power-up: a switched-capacitor stage has no DC operating point
.tran 50p {tstop} 0 5n uic
.control
set num_threads=1
save done
run
wrdata bias_open_waves.txt done
.endc
.end
