.subckt inputs inp_res inn_res inp_sen inn_sen samp_p samp_n s_res s_sen vdd vss

* STAGE-2 RESIDUE PAIR
XGRP inp_res grp s_res vdd vss bootstrap
XGRN inn_res grn s_res vdd vss bootstrap
XMRP inp_res grp samp_p vss sg13_lv_nmos w=4u l=0.13u  $ 250 ohm at ss 1.08 V, half the sampling path
XMRN inn_res grn samp_n vss sg13_lv_nmos w=4u l=0.13u

* SENSOR PAIR
XGSP inp_sen gsp s_sen vdd vss bootstrap
XGSN inn_sen gsn s_sen vdd vss bootstrap
XMSP inp_sen gsp samp_p vss sg13_lv_nmos w=4u l=0.13u  $ same device as the residue pair
XMSN inn_sen gsn samp_n vss sg13_lv_nmos w=4u l=0.13u

* CROSS DUMMIES
* Each line also sees the opposite sampling node through an always-off copy of its switch, with the
* gate and body where the off switch has them, so its feedthrough reaches the amplifier as common mode.
XDRP inp_res vss samp_n vss sg13_lv_nmos w=4u l=0.13u  $ copy of XMRP
XDRN inn_res vss samp_p vss sg13_lv_nmos w=4u l=0.13u  $ copy of XMRN
XDSP inp_sen vss samp_n vss sg13_lv_nmos w=4u l=0.13u  $ copy of XMSP
XDSN inn_sen vss samp_p vss sg13_lv_nmos w=4u l=0.13u  $ copy of XMSN
.ends inputs
