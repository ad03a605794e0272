OTA loop gain in the phi2 network, differential and common mode, tail codes 0 and 15 in both modes
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/bootstrap.sp
.include ../spice/ota.sp
.include ../spice/cmfb.sp
.include ../spice/bias.sp

* SUPPLY, REFERENCE AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.6
Ibias 0 ibias 10u
Ben en 0 v=v(vdd)
Vph1 ph1 0 0
Bph2 ph2 0 v=v(vdd)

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

* OTA AND THE LOOP BREAK
* The break sits at the OTA outputs: a series source and a shunt current per side
* (Middlebrook), so both sides keep their own loading.
XOTA sum_n sum_p oap oan vbn vbnc vbpc vcmfb vdd 0 ota
Vzp outp oap dc 0 ac 0
Vzn outn oan dc 0 ac 0
Izp 0 oap dc 0 ac 0
Izn 0 oan dc 0 ac 0

* PHI2 FEEDBACK NETWORK
XCS1P sum_p vcm cap_cmim w=8.11u l=8.11u
XCS2P sum_p vcm cap_cmim w=8.11u l=8.11u
XCF1P sum_p cfb_p cap_cmim w=8.11u l=8.11u
XCF2P sum_p cfb_p cap_cmim w=8.11u l=8.11u
XCS1N sum_n vcm cap_cmim w=8.11u l=8.11u
XCS2N sum_n vcm cap_cmim w=8.11u l=8.11u
XCF1N sum_n cfb_n cap_cmim w=8.11u l=8.11u
XCF2N sum_n cfb_n cap_cmim w=8.11u l=8.11u
* flip switches held on at the level that the bootstrap gives
XMFP outp gfp cfb_p 0 sg13_lv_nmos w=4u l=0.13u
XMFN outn gfn cfb_n 0 sg13_lv_nmos w=4u l=0.13u
Bgfp gfp 0 v=0.6+v(vdd)
Bgfn gfn 0 v=0.6+v(vdd)
* switches that are off in phi2
XMTP vcmi 0 sum_p 0 sg13_lv_nmos w=1u l=0.13u
XMTN vcmi 0 sum_n 0 sg13_lv_nmos w=1u l=0.13u
XMSP vcm 0 outp 0 sg13_lv_nmos w=2u l=0.13u
XMSN vcm 0 outn 0 sg13_lv_nmos w=2u l=0.13u
XMPP vcm 0 outp 0 sg13_lv_nmos w=4u l=0.13u
XMPN vcm 0 outn 0 sg13_lv_nmos w=4u l=0.13u
XWSP sum_p 0 cparasitic c=4f
XWSN sum_n 0 cparasitic c=4f
XWFP cfb_p 0 cparasitic c=4f
XWFN cfb_n 0 cparasitic c=4f
XWOP outp 0 cparasitic c=12f
XWON outn 0 cparasitic c=12f

* LOADS
* next stage 200 fF, sense comparator 30 fF, CMFB in phi2
XNS1P outp vcm cap_cmim w=8.11u l=8.11u
XNS2P outp vcm cap_cmim w=8.11u l=8.11u
XNS1N outn vcm cap_cmim w=8.11u l=8.11u
XNS2N outn vcm cap_cmim w=8.11u l=8.11u
XSEP outp 0 cparasitic c=30f
XSEN outn 0 cparasitic c=30f
XCMFB outp outn vcmfb vcm vbpl ph1 ph2 vdd 0 cmfb

* DC OPERATING POINT (BENCH ONLY)
* The summing nodes and vcmfb have no DC path in phi2. Their levels come from
* servo sources through 100 Mohm and 10 Mohm, which vanish against the loop's
* capacitances above a few kHz. vcmfb gets the level where the SC CMFB settles.
Bsd sdc 0 v=-(v(outp)-v(outn))
Esp sp0 vcmi sdc 0 0.5
Esn sn0 vcmi sdc 0 -0.5
Rsp sp0 sum_p 1e8
Rsn sn0 sum_n 1e8
Bcf cf0 0 v=v(vbpl)+(v(outp)+v(outn))/2-0.6
Rcf cf0 vcmfb 1e7

* The vcmi detector's inverter can stall the Newton search at ss 0 C; its output is low at every working point.
.nodeset v(xbias.su)=0
* The monitor-mode case at code 15 finds no operating point at ss 1.08 V 0 C from scratch (the bias's ibias node
* goes singular). The bias's own operating point at tt in that case, printed by this deck, seeds every case.
.nodeset v(xbias.dac1)=0.2685
.nodeset v(xbias.dac2)=0.2685
.nodeset v(xbias.dac3)=0.2685
.nodeset v(xbias.dac4)=0.2685
.nodeset v(xbias.dac5)=0.2685
.nodeset v(xbias.dac6)=0.2685
.nodeset v(xbias.dac7)=0.2685
.nodeset v(xbias.dac8)=0.2685
.nodeset v(xbias.dac9)=0.2685
.nodeset v(xbias.dac10)=0.2685
.nodeset v(xbias.dac11)=0.2685
.nodeset v(xbias.dac12)=0.2685
.nodeset v(xbias.dac13)=0.2685
.nodeset v(xbias.dac14)=0.2685
.nodeset v(xbias.dac15)=0.2686
.nodeset v(xbias.dnode)=0.3071
.nodeset v(xbias.dnode_mid)=0.1533
.nodeset v(xbias.en_b)=0.0000
.nodeset v(xbias.in_mid)=0.1792
.nodeset v(xbias.load_copy)=1.1141
.nodeset v(xbias.mon_gate)=0.3800
.nodeset v(xbias.mon_gate_mid)=0.1792
.nodeset v(xbias.mon_mid)=0.1791
.nodeset v(xbias.mon_top)=0.3779
.nodeset v(xbias.msel_b)=0.0000
.nodeset v(xbias.pdiode)=0.8155
.nodeset v(xbias.pdiode_mid)=0.1829
.nodeset v(xbias.pnode)=1.1108
.nodeset v(xbias.pref)=0.9628
.nodeset v(xbias.pscale)=0.8532
.nodeset v(xbias.pscale_mid)=0.1844
.nodeset v(xbias.ref_mid)=0.1908
.nodeset v(xbias.ref_out)=0.7623
.nodeset v(xbias.su_top)=1.1994
.nodeset v(xbias.tail_copy)=0.1499
.nodeset v(xbias.tdiode)=0.4119
.nodeset v(xbias.tnode)=0.1632
.nodeset v(xbias.vbpc_mid)=0.1825
.nodeset v(xbias.vbpl_mid)=0.1857
.nodeset v(ibias)=0.3800
.nodeset v(vbn)=0.2685
.nodeset v(vbnc)=0.6493
.nodeset v(vbpc)=0.8037
.nodeset v(vbpl)=0.8893
.nodeset v(vcmi)=0.5257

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

  * COMMON MODE
  alter izp ac=0
  alter izn ac=0
  alter vzp ac=0.5
  alter vzn ac=0.5
  ac dec 40 1k 10g
  let tv = -(v(oap)+v(oan))/(v(outp)+v(outn))
  set vplot = "$curplot"
  alter vzp ac=0
  alter vzn ac=0
  alter izp ac=0.5
  alter izn ac=0.5
  ac dec 40 1k 10g
  let ti = -(1+i(vzp)+i(vzn))/(i(vzp)+i(vzn))
  let tvv = {$vplot}.tv
  let tl = (tvv*ti-1)/(tvv+ti+2)
  let tl_db = db(tl)
  let tl_deg = 180/pi*cph(tl)
  meas ac ugf_cm_hz when tl_db=0 fall=1
  meas ac phase_cm_deg find tl_deg at=ugf_cm_hz
  let pm = 180+phase_cm_deg
  echo "pm_cm_deg = $&pm"
  alter izp ac=0
  alter izn ac=0
end
.endc
.end
