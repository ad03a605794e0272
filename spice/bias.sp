.subckt bias ibias en msel t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn vbnc vbpc vbpl vcmi vdd vss

* ENABLE
XIP en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* INPUT MIRROR
* Stacked-diode cascode units of 2 um fingers. The 10-bit mode mirrors 8 units to 4,
* the monitor mode switches 120 more units in, so every current drops by 16.
XMI1 ibias ibias in_mid vss sg13_lv_nmos w=16u l=1u ng=8
XMI2 in_mid in_mid vss vss sg13_lv_nmos w=16u l=2u ng=8
XMSW ibias msel mon_top vss sg13_lv_nmos w=8u l=0.13u ng=4
XME1 mon_top mon_gate mon_mid vss sg13_lv_nmos w=240u l=1u ng=120
XME2 mon_mid mon_gate_mid vss vss sg13_lv_nmos w=240u l=2u ng=120

* The monitor units' gates are switched off the mirror in the 10-bit mode. Their 720 um2 of gate
* would otherwise take 10 uA about 300 ns to charge at every wake.
XMSI msel_b msel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMSN msel_b msel vss vss sg13_lv_nmos w=0.3u l=0.13u
XMG1 ibias msel mon_gate vss sg13_lv_nmos w=1u l=0.13u
XMG2 in_mid msel mon_gate_mid vss sg13_lv_nmos w=1u l=0.13u
XMG3 mon_gate msel_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMG4 mon_gate_mid msel_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* Four units feed pref, so that its 2.5 pF of DAC gates settles within a few periods at wake.
XMO1 ref_out ibias ref_mid vss sg13_lv_nmos w=8u l=1u ng=4  $ 5 uA from 10 uA
XMO2 ref_mid in_mid vss vss sg13_lv_nmos w=8u l=2u ng=4
XMOE pref en ref_out vss sg13_lv_nmos w=2u l=0.13u
XMPR pref pref vdd vdd sg13_lv_pmos w=100.8u l=1u ng=16  $ sets code 0 to 16.0 uA at tt
XMPU pref en vdd vdd sg13_lv_pmos w=1u l=0.13u

* TAIL DAC
* Base unit plus 15 thermometer units, unit k weighted (r - 1) r^(k-1) with
* r = 16^(1/15), so code n gives r^n times code 0. The DAC feeds the tail replica at 1/32 scale.
XDB vbn pref vdd vdd sg13_lv_pmos w=9.6u l=1u ng=2
XD1 dac1 pref vdd vdd sg13_lv_pmos w=1.949u l=1u
XS1 dac1 t1 vbn vss sg13_lv_nmos w=1u l=0.13u
XD2 dac2 pref vdd vdd sg13_lv_pmos w=2.345u l=1u
XS2 dac2 t2 vbn vss sg13_lv_nmos w=1u l=0.13u
XD3 dac3 pref vdd vdd sg13_lv_pmos w=2.821u l=1u
XS3 dac3 t3 vbn vss sg13_lv_nmos w=1u l=0.13u
XD4 dac4 pref vdd vdd sg13_lv_pmos w=3.393u l=1u
XS4 dac4 t4 vbn vss sg13_lv_nmos w=1u l=0.13u
XD5 dac5 pref vdd vdd sg13_lv_pmos w=4.082u l=1u ng=2
XS5 dac5 t5 vbn vss sg13_lv_nmos w=1u l=0.13u
XD6 dac6 pref vdd vdd sg13_lv_pmos w=4.911u l=1u ng=2
XS6 dac6 t6 vbn vss sg13_lv_nmos w=1u l=0.13u
XD7 dac7 pref vdd vdd sg13_lv_pmos w=5.908u l=1u ng=2
XS7 dac7 t7 vbn vss sg13_lv_nmos w=1u l=0.13u
XD8 dac8 pref vdd vdd sg13_lv_pmos w=7.108u l=1u ng=2
XS8 dac8 t8 vbn vss sg13_lv_nmos w=1u l=0.13u
XD9 dac9 pref vdd vdd sg13_lv_pmos w=8.551u l=1u ng=3
XS9 dac9 t9 vbn vss sg13_lv_nmos w=1u l=0.13u
XD10 dac10 pref vdd vdd sg13_lv_pmos w=10.287u l=1u ng=3
XS10 dac10 t10 vbn vss sg13_lv_nmos w=1u l=0.13u
XD11 dac11 pref vdd vdd sg13_lv_pmos w=12.375u l=1u ng=4
XS11 dac11 t11 vbn vss sg13_lv_nmos w=1u l=0.13u
XD12 dac12 pref vdd vdd sg13_lv_pmos w=14.888u l=1u ng=4
XS12 dac12 t12 vbn vss sg13_lv_nmos w=1u l=0.13u
XD13 dac13 pref vdd vdd sg13_lv_pmos w=17.911u l=1u ng=5
XS13 dac13 t13 vbn vss sg13_lv_nmos w=1u l=0.13u
XD14 dac14 pref vdd vdd sg13_lv_pmos w=21.547u l=1u ng=6
XS14 dac14 t14 vbn vss sg13_lv_nmos w=1u l=0.13u
XD15 dac15 pref vdd vdd sg13_lv_pmos w=25.921u l=1u ng=7
XS15 dac15 t15 vbn vss sg13_lv_nmos w=1u l=0.13u

* TAIL REPLICA
* vbn sits on the drain of an input-pair replica, so the replica tail sees the OTA tail's Vds.
XRI vbn vcmi tail_copy vss sg13_lv_nmos w=4u l=0.13u ng=2
XRT tail_copy vbn vss vss sg13_lv_nmos w=6.25u l=0.2u ng=2
XRTD vbn en_b vss vss sg13_lv_nmos w=1u l=0.13u

* VCMI START-UP
* vcmi waits for pscale, and pscale waits for vcmi through its cascode, while the 1 pF on vcmi charges
* from a leg of 1/64 of the tail. Below about 0.3 V a detector turns on a follower that lifts vcmi
* within a few ns. The lowest vcmi in use is 0.39 V (monitor mode, code 0, ff 0 C), where the
* detector output stays below 15 mV.
XSU1 su_top en_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XSU2 su vcmi su_top vdd sg13_lv_pmos w=0.15u l=8u  $ weak, trips near the NMOS threshold
XSU3 su vcmi vss vss sg13_lv_nmos w=2u l=0.13u
XSU4 su en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XSU5 vdd su vcmi vss sg13_lv_nmos w=1u l=0.13u

* SCALED PMOS BIAS
* pscale carries 1/64 of the tail. XPSU is a weak path that keeps pscale alive
* while vcmi is still low, which removes the state where every leg waits for vcmi.
XPS1 pscale pscale vdd vdd sg13_lv_pmos w=4u l=1u
XPS2 pscale vcmi pscale_mid vss sg13_lv_nmos w=2u l=0.13u
XPS3 pscale_mid vbn vss vss sg13_lv_nmos w=3.125u l=0.2u
XPSU pscale vbn vss vss sg13_lv_nmos w=0.3u l=0.2u  $ start-up, 5 % of the leg
XPSD pscale en vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT COMMON MODE
* vcmi = Vgs of an input-pair replica on top of tnode. tnode is the difference of
* a dense L = 0.13 um diode and a sparse L = 0.5 um follower, which keeps the tail
* Vds near 0.13 V over code, mode and corner.
XTD1 tdiode pscale vdd vdd sg13_lv_pmos w=4u l=1u
XTD2 tdiode tdiode vss vss sg13_lv_nmos w=0.5u l=0.13u
XTDD tdiode en_b vss vss sg13_lv_nmos w=1u l=0.13u
XCM1 vcmi pscale vdd vdd sg13_lv_pmos w=4u l=1u
XCM2 vcmi vcmi tnode vss sg13_lv_nmos w=2u l=0.13u  $ input-pair density
XCM3 vdd tdiode tnode vss sg13_lv_nmos w=0.85u l=0.5u  $ sets the tail Vds
XCM4 tnode vbn vss vss sg13_lv_nmos w=6.25u l=0.2u ng=2
XCMD vcmi en_b vss vss sg13_lv_nmos w=1u l=0.13u

* NMOS CASCODE BIAS
* dnode copies the booster source level, vcmi less a sparse L = 0.5 um follower.
XNC1 vbnc pscale vdd vdd sg13_lv_pmos w=4u l=1u
XNC2 vbnc vbnc dnode vss sg13_lv_nmos w=4u l=0.13u  $ booster common-gate density
XNC3 vdd vcmi dnode vss sg13_lv_nmos w=2.6u l=0.5u  $ sets the input-pair Vds
XNC4 dnode vcmi dnode_mid vss sg13_lv_nmos w=4u l=0.13u ng=2
XNC5 dnode_mid vbn vss vss sg13_lv_nmos w=6.25u l=0.2u ng=2
XNCD vbnc en_b vss vss sg13_lv_nmos w=1u l=0.13u

* PMOS CASCODE BIAS
* pnode is vdd less the difference of a dense and a sparse PMOS, the load Vsd.
XPX1 pdiode pdiode vdd vdd sg13_lv_pmos w=0.75u l=0.13u  $ sets the load Vsd
XPX2 pdiode vcmi pdiode_mid vss sg13_lv_nmos w=2u l=0.13u
XPX3 pdiode_mid vbn vss vss sg13_lv_nmos w=3.125u l=0.2u
XPXD pdiode en vdd vdd sg13_lv_pmos w=1u l=0.13u
XPR1 pnode vbpl vdd vdd sg13_lv_pmos w=12.5u l=0.2u ng=2
XPR2 vss pdiode pnode vdd sg13_lv_pmos w=16u l=0.5u ng=4
XPC1 vbpc vbpc pnode vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ booster common-gate density
XPC2 vbpc vcmi vbpc_mid vss sg13_lv_nmos w=2u l=0.13u
XPC3 vbpc_mid vbn vss vss sg13_lv_nmos w=3.125u l=0.2u
XPCD vbpc en vdd vdd sg13_lv_pmos w=1u l=0.13u

* LOAD BIAS
* A load replica at 1/64 of the tail whose drain sits at the OTA's load level.
XPL1 load_copy vbpl vdd vdd sg13_lv_pmos w=6.25u l=0.2u
XPL2 vbpl vbpc load_copy vdd sg13_lv_pmos w=8u l=0.13u ng=2
XPL3 vbpl vcmi vbpl_mid vss sg13_lv_nmos w=2u l=0.13u
XPL4 vbpl_mid vbn vss vss sg13_lv_nmos w=3.125u l=0.2u
XPLD vbpl en vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends bias
