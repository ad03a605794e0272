.subckt bootstrap in gate en vdd vss

* ENABLE DELAY
XMd1p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small first stage
XMd1n enb en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMd2p late enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds late against the pass node swing
XMd2n late enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* BOTTOM PLATE HOLD
* The hold gate rises with en but falls only after late, so the bottom plate stays
* grounded while the boost capacitor shares its charge with the gate node.
XMh1p hold en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ drives Mbottom within 30 ps
XMh2p hold late vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMh2n hold late hold_stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMh1n hold_stack en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* PASS DEVICE GATE
* Falls with en and rises only after late, so at turn-off the bottom plate is
* discharged first and the gate node follows it down through Mpass.
XMp1p pass_stack en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ must beat Mpasshold at turn-off
XMp2p pass late pass_stack vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMp1n pass en bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMp2n pass late bottom vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpasshold pass gate bottom vss sg13_lv_nmos w=0.15u l=0.3u ng=1 $ keeps pass on the bottom plate when en is weak at 1.08 V

* BOOST CAPACITOR AND PRECHARGE
XCboost top bottom cap_cmim w=10u l=10u $ 152 fF, boost 0.83 vdd into the gate node
XMtop vdd gate top top sg13_lv_pmos w=1u l=0.13u ng=1
XMbottom bottom hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ bottom plate dip under 50 mV during charge sharing

* TRACKING PATH
XMpass gate pass top top sg13_lv_pmos w=1.5u l=0.13u ng=1 $ gate node to 90 % within 0.3 ns at tt
XMin in gate bottom vss sg13_lv_nmos w=2u l=0.13u ng=1

* GATE RELEASE
XMrelease gate pass bottom vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends bootstrap
