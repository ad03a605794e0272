Loop gain of the core held in phi2, differential, tail codes 0 and 15 in both modes
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/core.sp
.include ../spice/bias.sp

* SUPPLY, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias 0 ibias 10u
Ben en 0 v=v(vdd)

* CODE AND MODE
* Vcode selects code 0 (0 V) or code 15 (1 V), Vmode the 10-bit (0 V) or the
* monitor mode (1 V). Both are altered between the cases.
Vcode code 0 1
Vmode mode 0 0
Bmsel msel 0 v=v(vdd)*v(mode)
Bt1 t1 0 v=v(vdd)*v(code)
Bt2 t2 0 v=v(vdd)*v(code)
Bt3 t3 0 v=v(vdd)*v(code)
Bt4 t4 0 v=v(vdd)*v(code)
Bt5 t5 0 v=v(vdd)*v(code)
Bt6 t6 0 v=v(vdd)*v(code)
Bt7 t7 0 v=v(vdd)*v(code)
Bt8 t8 0 v=v(vdd)*v(code)
Bt9 t9 0 v=v(vdd)*v(code)
Bt10 t10 0 v=v(vdd)*v(code)
Bt11 t11 0 v=v(vdd)*v(code)
Bt12 t12 0 v=v(vdd)*v(code)
Bt13 t13 0 v=v(vdd)*v(code)
Bt14 t14 0 v=v(vdd)*v(code)
Bt15 t15 0 v=v(vdd)*v(code)
XBIAS ibias en msel t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn vbnc vbpc vbpl vcmi vdd 0 bias

* CORE IN PHI2
* Flip switches and the middle sub-DAC code on, every other switch off. The loop is broken between
* the OTA outputs (oap, oan) and the network (outp, outn): a series source and a shunt current per side
* (Middlebrook), so both sides keep their own loading.
Vlo lo 0 0
Bhi hi 0 v=v(vdd)
Vin in 0 0.6
Vrefp vrefp 0 0.8
Vrefn vrefn 0 0.4
XDUT in in in in outp outn oap oan samp_p samp_n vcm vrefp vrefn vbn vbnc vbpc vbpl vcmi
+ lo lo lo lo hi lo lo lo hi hi lo lo hi hi hi lo hi vdd 0 core
Vzp outp oap dc 0 ac 0
Vzn outn oan dc 0 ac 0
Izp 0 oap dc 0 ac 0
Izn 0 oan dc 0 ac 0

* LOADS
* next stage 200 fF, sense comparator 30 fF
XNS1P outp vcm cap_cmim w=8.11u l=8.11u
XNS2P outp vcm cap_cmim w=8.11u l=8.11u
XNS1N outn vcm cap_cmim w=8.11u l=8.11u
XNS2N outn vcm cap_cmim w=8.11u l=8.11u
XSEP outp 0 cparasitic c=30f
XSEN outn 0 cparasitic c=30f

* DC OPERATING POINT (BENCH ONLY)
* The summing nodes, vcmfb and the boosted gates have no DC path in phi2. Servo sources through 100 Mohm
* and 10 Mohm give their levels, and vanish against the loop's capacitances above a few kHz. vcmfb gets the
* level where the SC CMFB settles, and the flip and sub-DAC gates the level that their bootstraps boost to.
* Each boosted gate is named as in the schematic and as in the extracted core; the name that does not
* exist leaves its resistor hanging on a source.
Bsd sdc 0 v=-(v(outp)-v(outn))
Esp sp0 vcmi sdc 0 0.5
Esn sn0 vcmi sdc 0 -0.5
Rsp sp0 xdut.sum_p 1e8
Rsn sn0 xdut.sum_n 1e8
Bcf cf0 0 v=v(vbpl)+(v(outp)+v(outn))/2-0.6
Rcf cf0 xdut.vcmfb 1e7
Bboost boost 0 v=0.6+v(vdd)
Rgf1 boost xdut.xmd.gf 1e7
Rgf2 boost xdut.xmd_gf 1e7
Rgz1 boost xdut.xmd.gdz 1e7
Rgz2 boost xdut.xmd_gdz 1e7

* The vcmi detector's inverter can stall the Newton search at ss 0 C; its output is low at every working point.
.nodeset v(xbias.su)=0
* The bootstraps' capacitor-only nodes left the operating point without a solution at ss 1.08 V 0 C, code 15.
* 1 Tohm from every node to ground gives them one, 10,000 times the servos' resistance.
.option rshunt=1e12

.control
set num_threads=1
* cases: code 0 and code 15 in the 10-bit mode, then in the monitor mode
foreach case 0 1 2 3
  if $case = 0
    alter vcode dc=0
    alter vmode dc=0
    echo "tail code 0 in the 10-bit mode"
  end
  if $case = 1
    alter vcode dc=1
    alter vmode dc=0
    echo "tail code 15 in the 10-bit mode"
  end
  if $case = 2
    alter vcode dc=0
    alter vmode dc=1
    echo "tail code 0 in the monitor mode"
  end
  if $case = 3
    alter vcode dc=1
    alter vmode dc=1
    echo "tail code 15 in the monitor mode"
  end

  * DIFFERENTIAL
  alter vzp ac=0.5
  alter vzn ac=-0.5
  alter izp ac=0
  alter izn ac=0
  ac dec 40 1k 10g
  let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))
  set vplot = "$curplot"
  alter vzp ac=0
  alter vzn ac=0
  alter izp ac=0.5
  alter izn ac=-0.5
  ac dec 40 1k 10g
  let ti = (1+i(vzp)-i(vzn))/(i(vzn)-i(vzp))
  let tvv = {$vplot}.tv
  let tl = (tvv*ti-1)/(tvv+ti+2)
  let tl_db = db(tl)
  let tl_deg = 180/pi*cph(tl)
  meas ac ugf_diff_hz when tl_db=0 fall=1
  meas ac phase_diff_deg find tl_deg at=ugf_diff_hz
  let pm = 180+phase_diff_deg
  echo "pm_diff_deg = $&pm"
end
.endc
.end
