.include bootstrap.sp
.include ota.sp
.include cmfb.sp
.include mdac.sp
.include inputs.sp

.subckt core inp_res inn_res inp_sen inn_sen outp outn oap oan samp_p samp_n vcm vrefp vrefn vbn vbnc vbpc vbpl vcmi
+ s_res s_sen s_cf s_top s_flip s_short s_prep s_pren s_prep_b s_pren_b dacp dacn dacz dacp_b dacn_b ph1 ph2 vdd vss
XIN inp_res inn_res inp_sen inn_sen samp_p samp_n s_res s_sen vdd vss inputs
XMD samp_p samp_n sum_p sum_n outp outn vcmi vcm vrefp vrefn s_cf s_top s_flip s_short s_prep s_pren
+ s_prep_b s_pren_b dacp dacn dacz dacp_b dacn_b vdd vss mdac
* the p-side summing node drives the input that lowers outp
* The OTA drives oap and oan, which the stage joins to outp and outn, so a bench can break the loop there.
XOTA sum_n sum_p oap oan vbn vbnc vbpc vcmfb vdd vss ota
XCM outp outn vcmfb vcm vbpl ph1 ph2 vdd vss cmfb
XDCM vcmi vss cap_cmim w=25.8u l=25.8u  $ 1 pF holds vcmi against the summing-node resets
.ends core
