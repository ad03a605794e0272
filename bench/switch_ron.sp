bootstrapped switch on-resistance
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/bootstrap.sp
.option method=gear reltol=1e-4

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_source 0 pulse(0 {vdd} 2n 80p 80p 40n 80n)
Ren en_source en 200

* PROBE CURRENT
* Each switch carries +20 uA and then -20 uA, so the resistance comes from the
* voltage difference of the two halves and the terminal level stays centred.
.param iprobe=20u
.subckt probe in vdd vss en level=0.6 w=2u
Vterminal in 0 {level}
Xboot in gate en vdd vss bootstrap
XMswitch in gate out vss sg13_lv_nmos w={w} l=0.13u ng=1
Cout out 0 20f
Iprobe 0 out pwl(0 0 12n 0 12.1n {iprobe} 22n {iprobe} 22.1n {-iprobe})
.ends probe

Xw2l035 in_w2l035 vdd vss en probe level=0.35 w=2u
Xw2l060 in_w2l060 vdd vss en probe level=0.6 w=2u
Xw2l085 in_w2l085 vdd vss en probe level=0.85 w=2u
Xw4l035 in_w4l035 vdd vss en probe level=0.35 w=4u
Xw4l060 in_w4l060 vdd vss en probe level=0.6 w=4u
Xw4l085 in_w4l085 vdd vss en probe level=0.85 w=4u

.tran 10p 32n
.save v(xw2l035.out) v(xw2l060.out) v(xw2l085.out) v(xw4l035.out) v(xw4l060.out) v(xw4l085.out)
+ v(in_w2l035) v(in_w2l060) v(in_w2l085) v(in_w4l035) v(in_w4l060) v(in_w4l085)

.control
set num_threads=1
run

let drop_w2l035 = v(xw2l035.out) - v(in_w2l035)
meas tran vdrop_pos_w2l035 find drop_w2l035 at=21n
meas tran vdrop_neg_w2l035 find drop_w2l035 at=31n
let ron_w2l035_ohm = (vdrop_pos_w2l035 - vdrop_neg_w2l035) / 40e-6

let drop_w2l060 = v(xw2l060.out) - v(in_w2l060)
meas tran vdrop_pos_w2l060 find drop_w2l060 at=21n
meas tran vdrop_neg_w2l060 find drop_w2l060 at=31n
let ron_w2l060_ohm = (vdrop_pos_w2l060 - vdrop_neg_w2l060) / 40e-6

let drop_w2l085 = v(xw2l085.out) - v(in_w2l085)
meas tran vdrop_pos_w2l085 find drop_w2l085 at=21n
meas tran vdrop_neg_w2l085 find drop_w2l085 at=31n
let ron_w2l085_ohm = (vdrop_pos_w2l085 - vdrop_neg_w2l085) / 40e-6

let drop_w4l035 = v(xw4l035.out) - v(in_w4l035)
meas tran vdrop_pos_w4l035 find drop_w4l035 at=21n
meas tran vdrop_neg_w4l035 find drop_w4l035 at=31n
let ron_w4l035_ohm = (vdrop_pos_w4l035 - vdrop_neg_w4l035) / 40e-6

let drop_w4l060 = v(xw4l060.out) - v(in_w4l060)
meas tran vdrop_pos_w4l060 find drop_w4l060 at=21n
meas tran vdrop_neg_w4l060 find drop_w4l060 at=31n
let ron_w4l060_ohm = (vdrop_pos_w4l060 - vdrop_neg_w4l060) / 40e-6

let drop_w4l085 = v(xw4l085.out) - v(in_w4l085)
meas tran vdrop_pos_w4l085 find drop_w4l085 at=21n
meas tran vdrop_neg_w4l085 find drop_w4l085 at=31n
let ron_w4l085_ohm = (vdrop_pos_w4l085 - vdrop_neg_w4l085) / 40e-6

* REPORT
print ron_w2l035_ohm
print ron_w2l060_ohm
print ron_w2l085_ohm
print ron_w4l035_ohm
print ron_w4l060_ohm
print ron_w4l085_ohm

let ron_max_ohm = ron_w2l035_ohm
let ron_max_ohm = max(ron_max_ohm, ron_w2l060_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_w2l085_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_w4l035_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_w4l060_ohm)
let ron_max_ohm = max(ron_max_ohm, ron_w4l085_ohm)
print ron_max_ohm
let ron_w4_max_ohm = max(ron_w4l035_ohm, max(ron_w4l060_ohm, ron_w4l085_ohm))
print ron_w4_max_ohm
.endc
.end
