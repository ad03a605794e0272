.subckt cmfb outp outn vcmfb vcm vbpl ph1 ph2 vdd vss

* SENSE CAPACITORS
* The top plates stay on the outputs. The bottom plates sit at vbpl in phi1 and join vcmfb in phi2.
XCSP outp botp cap_cmim w=5u l=5u  $ 37.5 fF
XCSN outn botn cap_cmim w=5u l=5u

* PHASE INVERTERS
XI1P ph1_b ph1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XI1N ph1_b ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI2P ph2_b ph2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XI2N ph2_b ph2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* PHI1 RESET TO VBPL
* vcmfb itself floats in phi1, and the 0.62 pF of load gates keeps the balance point as the loop's memory.
* Tying it to vbpl as well would multiply the replica's 2 mV to 5 mV offset by (Cs + Cgate) / Cs, about 9.
* Every node here sits between 0.6 V and 1.1 V, where neither half of a gate conducts well at
* ss 1.08 V, so the switches are transmission gates. No bootstrap may draw charge from vcmfb or vbpl.
XR1N vbpl ph1 botp vss sg13_lv_nmos w=0.3u l=0.13u
XR1P vbpl ph1_b botp vdd sg13_lv_pmos w=0.6u l=0.13u
XR2N vbpl ph1 botn vss sg13_lv_nmos w=0.3u l=0.13u
XR2P vbpl ph1_b botn vdd sg13_lv_pmos w=0.6u l=0.13u

* PHI2 SENSE
XS1N vcmfb ph2 botp vss sg13_lv_nmos w=0.3u l=0.13u
XS1P vcmfb ph2_b botp vdd sg13_lv_pmos w=0.6u l=0.13u
XS2N vcmfb ph2 botn vss sg13_lv_nmos w=0.3u l=0.13u
XS2P vcmfb ph2_b botn vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cmfb
