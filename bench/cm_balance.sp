Load gate balance point of the OTA against the bias replica vbpl, tail codes 0 to 15 in both modes
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/ota.sp
.include ../spice/bias.sp
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Ben en 0 v=v(vdd)
Vcode code 0 0
Vmode mode 0 0
Bmsel msel 0 v=v(vdd)*v(mode)
Bt1 t1 0 v=v(vdd)*(v(code)>0.5)
Bt2 t2 0 v=v(vdd)*(v(code)>1.5)
Bt3 t3 0 v=v(vdd)*(v(code)>2.5)
Bt4 t4 0 v=v(vdd)*(v(code)>3.5)
Bt5 t5 0 v=v(vdd)*(v(code)>4.5)
Bt6 t6 0 v=v(vdd)*(v(code)>5.5)
Bt7 t7 0 v=v(vdd)*(v(code)>6.5)
Bt8 t8 0 v=v(vdd)*(v(code)>7.5)
Bt9 t9 0 v=v(vdd)*(v(code)>8.5)
Bt10 t10 0 v=v(vdd)*(v(code)>9.5)
Bt11 t11 0 v=v(vdd)*(v(code)>10.5)
Bt12 t12 0 v=v(vdd)*(v(code)>11.5)
Bt13 t13 0 v=v(vdd)*(v(code)>12.5)
Bt14 t14 0 v=v(vdd)*(v(code)>13.5)
Bt15 t15 0 v=v(vdd)*(v(code)>14.5)
XBIAS ibias en msel t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn vbnc vbpc vbpl vcmi vdd 0 bias

* OTA WITH ITS INPUTS AT VCMI AND ITS OUTPUTS HELD AT VCM
XOTA vcmi vcmi outp outn vbn vbnc vbpc vcmfb vdd 0 ota
Vop outp 0 0.6
Von outn 0 0.6

* LOAD GATE SERVO
* vcmfb is solved so that the held outputs take no current. The tanh bounds the search to 0.3 V about
* vbpl, and its slope of 30 kohm leaves under 0.2 mV of error at code 0.
Bfb vcmfb_src 0 v=v(vbpl)+0.3*tanh(1e5*(i(vop)+i(von)))
Vfb vcmfb_src vcmfb dc 0 ac 1

* The vcmi detector's inverter can stall the Newton search at ss 0 C; its output is low at every working point.
.nodeset v(xbias.su)=0

.control
set num_threads=1
foreach mode 0 1
  alter vmode dc=$mode
  foreach code 0 1 3 5 7 9 11 13 15
    alter vcode dc=$code
    op
    let delta = 1000*(v(vcmfb)-v(vbpl))
    let fb = v(vcmfb)
    echo "mode $mode code $code: vcmfb $&fb delta_mv = $&delta"
  end
end
.endc
.end
