.subckt mdac samp_p samp_n sum_p sum_n outp outn vcmi vcm vrefp vrefn s_cf s_top s_flip s_short s_prep s_pren
+ s_prep_b s_pren_b dacp dacn dacz dacp_b dacn_b vdd vss

* CAPACITORS
* Cs and Cf are two 100 fF units each, the plus (top) plate on the summing node
XCS1P sum_p samp_p cap_cmim w=8.11u l=8.11u  $ 100 fF, kT/C and matching set 400 fF a side
XCS2P sum_p samp_p cap_cmim w=8.11u l=8.11u
XCF1P sum_p cfb_p cap_cmim w=8.11u l=8.11u
XCF2P sum_p cfb_p cap_cmim w=8.11u l=8.11u
XCS1N sum_n samp_n cap_cmim w=8.11u l=8.11u
XCS2N sum_n samp_n cap_cmim w=8.11u l=8.11u
XCF1N sum_n cfb_n cap_cmim w=8.11u l=8.11u
XCF2N sum_n cfb_n cap_cmim w=8.11u l=8.11u

* CF SAMPLING
XGCP samp_p gcp s_cf vdd vss bootstrap
XGCN samp_n gcn s_cf vdd vss bootstrap
XMCP samp_p gcp cfb_p vss sg13_lv_nmos w=4u l=0.13u  $ in series with the input switch, 250 ohm
XMCN samp_n gcn cfb_n vss sg13_lv_nmos w=4u l=0.13u

* TOP PLATE
* The gate is boosted from vcm, not vcmi, because a bootstrap draws about 100 fC from its in terminal at
* turn-off and the bias cannot hold vcmi against that. vcmi sits near vcm, so |Vgs| stays near vdd.
XGT vcm gt s_top vdd vss bootstrap
XMTP vcmi gt sum_p vss sg13_lv_nmos w=1u l=0.13u  $ small for low injection, 1 kohm into 400 fF
XMTN vcmi gt sum_n vss sg13_lv_nmos w=1u l=0.13u

* FLIP
* Boosted from vcm, not from the outputs, because a bootstrap draws about 35 fC from its in terminal at
* turn-on, which dropped the output common mode by 0.12 V at every phi2 start. At an output of 0.40 V the
* gate then sees about 1.18 V at ss 1.08 V, 50 mV more than the bootstrap itself allows.
XGF vcm gf s_flip vdd vss bootstrap
XMFP outp gf cfb_p vss sg13_lv_nmos w=4u l=0.13u  $ in the loop, 1 kohm budget at ss, measured by make switch-ron and the core's bootstrap_ron row
XMFN outn gf cfb_n vss sg13_lv_nmos w=4u l=0.13u

* OUTPUT SHORT
XGS vcm gs s_short vdd vss bootstrap
XMSP vcm gs outp vss sg13_lv_nmos w=2u l=0.13u  $ resets the output within phi1
XMSN vcm gs outn vss sg13_lv_nmos w=2u l=0.13u

* CALIBRATION PRESET
* s_prep sets the residue to -Vref before a positive tested step, s_pren to +Vref
* The presets have a whole tick, so plain devices serve. The 0.4 V terminal leaves 0.68 V of drive at 1.08 V.
XMPP vrefn s_prep outp vss sg13_lv_nmos w=4u l=0.13u  $ 1.4 kohm at ss 1.08 V 0 C, 0.4 ns on the output
XMPN vrefp s_prep_b outn vdd sg13_lv_pmos w=4u l=0.13u  $ 1.6 kohm at ss 1.08 V 0 C
XMQN vrefn s_pren outn vss sg13_lv_nmos w=4u l=0.13u
XMQP vrefp s_pren_b outp vdd sg13_lv_pmos w=4u l=0.13u

* SUB-DAC
XMDPP vrefp dacp_b samp_p vdd sg13_lv_pmos w=14u l=0.13u  $ 0.8 V terminal, 460 ohm at ss 1.08 V 0 C
XMDNN vrefp dacn_b samp_n vdd sg13_lv_pmos w=14u l=0.13u
XGDNP vrefn gdnp dacn vdd vss bootstrap
XGDPN vrefn gdpn dacp vdd vss bootstrap
XMDNP vrefn gdnp samp_p vss sg13_lv_nmos w=4u l=0.13u  $ 500 ohm budget at ss 1.08 V
XMDPN vrefn gdpn samp_n vss sg13_lv_nmos w=4u l=0.13u
XGDZ vcm gdz dacz vdd vss bootstrap
XMDZP vcm gdz samp_p vss sg13_lv_nmos w=4u l=0.13u
XMDZN vcm gdz samp_n vss sg13_lv_nmos w=4u l=0.13u
.ends mdac
