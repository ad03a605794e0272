OTA DC gain and headroom at differential outputs of +0.4 V and -0.4 V, at a tail code and output common mode
.param vdd=1.2
.param code_top=1 vocm=0.6
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../spice/ota.sp
.include ../spice/bias.sp
.option method=gear reltol=1e-4

* SUPPLY AND BIAS AT CODE 15 (code_top = 1) OR CODE 0 (code_top = 0)
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Ben en 0 v=v(vdd)
Vmsel msel 0 0
Bt1 t1 0 v=v(vdd)*{code_top}
Bt2 t2 0 v=v(vdd)*{code_top}
Bt3 t3 0 v=v(vdd)*{code_top}
Bt4 t4 0 v=v(vdd)*{code_top}
Bt5 t5 0 v=v(vdd)*{code_top}
Bt6 t6 0 v=v(vdd)*{code_top}
Bt7 t7 0 v=v(vdd)*{code_top}
Bt8 t8 0 v=v(vdd)*{code_top}
Bt9 t9 0 v=v(vdd)*{code_top}
Bt10 t10 0 v=v(vdd)*{code_top}
Bt11 t11 0 v=v(vdd)*{code_top}
Bt12 t12 0 v=v(vdd)*{code_top}
Bt13 t13 0 v=v(vdd)*{code_top}
Bt14 t14 0 v=v(vdd)*{code_top}
Bt15 t15 0 v=v(vdd)*{code_top}
XBIAS ibias en msel t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn vbnc vbpc vbpl vcmi vdd 0 bias

* INPUT DRIVE
* A weak differential feedback (1 % of the output) keeps the sweep well
* conditioned. The gain comes from the OTA's own input and output voltages.
Vsweep sweep 0 0
Bid vid0 0 v=v(sweep)-0.01*(v(outp)-v(outn))
Rid vid0 vid 1k
Cid vid 0 1p
Ep inp vcmi vid 0 0.5
En inn vcmi vid 0 -0.5
XOTA inp inn outp outn vbn vbnc vbpc vcmfb vdd 0 ota

* COMMON MODE
* Stands in for the SC CMFB at its settled point, where its capacitors hold
* vcmfb at vbpl plus the output common-mode error.
Bcm cm0 0 v=v(vbpl)+(v(outp)+v(outn))/2-{vocm}
Rcm cm0 vcmfb 1k

* SAVED OPERATING POINTS
* Vdsat is taken as 2 Id/gm, which equals the overdrive in strong inversion and
* 2 n kT/q in weak inversion. The model's own vdss is printed beside it.
* Device parameters need the schematic netlist (signoff sim --schematic).
.save @n.xota.xmt.nsg13_lv_nmos[ids] @n.xota.xmt.nsg13_lv_nmos[gm] @n.xota.xmt.nsg13_lv_nmos[vds] @n.xota.xmt.nsg13_lv_nmos[vdss]
.save @n.xota.xm1.nsg13_lv_nmos[ids] @n.xota.xm1.nsg13_lv_nmos[gm] @n.xota.xm1.nsg13_lv_nmos[vds] @n.xota.xm1.nsg13_lv_nmos[vdss]
.save @n.xota.xm2.nsg13_lv_nmos[ids] @n.xota.xm2.nsg13_lv_nmos[gm] @n.xota.xm2.nsg13_lv_nmos[vds] @n.xota.xm2.nsg13_lv_nmos[vdss]
.save @n.xota.xm3.nsg13_lv_nmos[ids] @n.xota.xm3.nsg13_lv_nmos[gm] @n.xota.xm3.nsg13_lv_nmos[vds] @n.xota.xm3.nsg13_lv_nmos[vdss]
.save @n.xota.xm4.nsg13_lv_nmos[ids] @n.xota.xm4.nsg13_lv_nmos[gm] @n.xota.xm4.nsg13_lv_nmos[vds] @n.xota.xm4.nsg13_lv_nmos[vdss]
.save @n.xota.xm5.nsg13_lv_pmos[ids] @n.xota.xm5.nsg13_lv_pmos[gm] @n.xota.xm5.nsg13_lv_pmos[vds] @n.xota.xm5.nsg13_lv_pmos[vdss]
.save @n.xota.xm6.nsg13_lv_pmos[ids] @n.xota.xm6.nsg13_lv_pmos[gm] @n.xota.xm6.nsg13_lv_pmos[vds] @n.xota.xm6.nsg13_lv_pmos[vdss]
.save @n.xota.xm7.nsg13_lv_pmos[ids] @n.xota.xm7.nsg13_lv_pmos[gm] @n.xota.xm7.nsg13_lv_pmos[vds] @n.xota.xm7.nsg13_lv_pmos[vdss]
.save @n.xota.xm8.nsg13_lv_pmos[ids] @n.xota.xm8.nsg13_lv_pmos[gm] @n.xota.xm8.nsg13_lv_pmos[vds] @n.xota.xm8.nsg13_lv_pmos[vdss]
.save @n.xota.xbg1.nsg13_lv_nmos[ids] @n.xota.xbg1.nsg13_lv_nmos[gm] @n.xota.xbg1.nsg13_lv_nmos[vds] @n.xota.xbg1.nsg13_lv_nmos[vdss]
.save @n.xota.xbd1.nsg13_lv_pmos[ids] @n.xota.xbd1.nsg13_lv_pmos[gm] @n.xota.xbd1.nsg13_lv_pmos[vds] @n.xota.xbd1.nsg13_lv_pmos[vdss]
.save @n.xota.xbm1.nsg13_lv_pmos[ids] @n.xota.xbm1.nsg13_lv_pmos[gm] @n.xota.xbm1.nsg13_lv_pmos[vds] @n.xota.xbm1.nsg13_lv_pmos[vdss]
.save @n.xota.xbc1.nsg13_lv_nmos[ids] @n.xota.xbc1.nsg13_lv_nmos[gm] @n.xota.xbc1.nsg13_lv_nmos[vds] @n.xota.xbc1.nsg13_lv_nmos[vdss]
.save @n.xota.xbs1.nsg13_lv_nmos[ids] @n.xota.xbs1.nsg13_lv_nmos[gm] @n.xota.xbs1.nsg13_lv_nmos[vds] @n.xota.xbs1.nsg13_lv_nmos[vdss]
.save @n.xota.xbg2.nsg13_lv_nmos[ids] @n.xota.xbg2.nsg13_lv_nmos[gm] @n.xota.xbg2.nsg13_lv_nmos[vds] @n.xota.xbg2.nsg13_lv_nmos[vdss]
.save @n.xota.xbd2.nsg13_lv_pmos[ids] @n.xota.xbd2.nsg13_lv_pmos[gm] @n.xota.xbd2.nsg13_lv_pmos[vds] @n.xota.xbd2.nsg13_lv_pmos[vdss]
.save @n.xota.xbm2.nsg13_lv_pmos[ids] @n.xota.xbm2.nsg13_lv_pmos[gm] @n.xota.xbm2.nsg13_lv_pmos[vds] @n.xota.xbm2.nsg13_lv_pmos[vdss]
.save @n.xota.xbc2.nsg13_lv_nmos[ids] @n.xota.xbc2.nsg13_lv_nmos[gm] @n.xota.xbc2.nsg13_lv_nmos[vds] @n.xota.xbc2.nsg13_lv_nmos[vdss]
.save @n.xota.xbs2.nsg13_lv_nmos[ids] @n.xota.xbs2.nsg13_lv_nmos[gm] @n.xota.xbs2.nsg13_lv_nmos[vds] @n.xota.xbs2.nsg13_lv_nmos[vdss]
.save @n.xota.xpg1.nsg13_lv_pmos[ids] @n.xota.xpg1.nsg13_lv_pmos[gm] @n.xota.xpg1.nsg13_lv_pmos[vds] @n.xota.xpg1.nsg13_lv_pmos[vdss]
.save @n.xota.xpd1.nsg13_lv_nmos[ids] @n.xota.xpd1.nsg13_lv_nmos[gm] @n.xota.xpd1.nsg13_lv_nmos[vds] @n.xota.xpd1.nsg13_lv_nmos[vdss]
.save @n.xota.xpm1.nsg13_lv_nmos[ids] @n.xota.xpm1.nsg13_lv_nmos[gm] @n.xota.xpm1.nsg13_lv_nmos[vds] @n.xota.xpm1.nsg13_lv_nmos[vdss]
.save @n.xota.xpk1.nsg13_lv_nmos[ids] @n.xota.xpk1.nsg13_lv_nmos[gm] @n.xota.xpk1.nsg13_lv_nmos[vds] @n.xota.xpk1.nsg13_lv_nmos[vdss]
.save @n.xota.xpc1.nsg13_lv_pmos[ids] @n.xota.xpc1.nsg13_lv_pmos[gm] @n.xota.xpc1.nsg13_lv_pmos[vds] @n.xota.xpc1.nsg13_lv_pmos[vdss]
.save @n.xota.xps1.nsg13_lv_pmos[ids] @n.xota.xps1.nsg13_lv_pmos[gm] @n.xota.xps1.nsg13_lv_pmos[vds] @n.xota.xps1.nsg13_lv_pmos[vdss]
.save @n.xota.xpg2.nsg13_lv_pmos[ids] @n.xota.xpg2.nsg13_lv_pmos[gm] @n.xota.xpg2.nsg13_lv_pmos[vds] @n.xota.xpg2.nsg13_lv_pmos[vdss]
.save @n.xota.xpd2.nsg13_lv_nmos[ids] @n.xota.xpd2.nsg13_lv_nmos[gm] @n.xota.xpd2.nsg13_lv_nmos[vds] @n.xota.xpd2.nsg13_lv_nmos[vdss]
.save @n.xota.xpm2.nsg13_lv_nmos[ids] @n.xota.xpm2.nsg13_lv_nmos[gm] @n.xota.xpm2.nsg13_lv_nmos[vds] @n.xota.xpm2.nsg13_lv_nmos[vdss]
.save @n.xota.xpk2.nsg13_lv_nmos[ids] @n.xota.xpk2.nsg13_lv_nmos[gm] @n.xota.xpk2.nsg13_lv_nmos[vds] @n.xota.xpk2.nsg13_lv_nmos[vdss]
.save @n.xota.xpc2.nsg13_lv_pmos[ids] @n.xota.xpc2.nsg13_lv_pmos[gm] @n.xota.xpc2.nsg13_lv_pmos[vds] @n.xota.xpc2.nsg13_lv_pmos[vdss]
.save @n.xota.xps2.nsg13_lv_pmos[ids] @n.xota.xps2.nsg13_lv_pmos[gm] @n.xota.xps2.nsg13_lv_pmos[vds] @n.xota.xps2.nsg13_lv_pmos[vdss]
.save @n.xota.xpbd.nsg13_lv_pmos[ids] @n.xota.xpbd.nsg13_lv_pmos[gm] @n.xota.xpbd.nsg13_lv_pmos[vds] @n.xota.xpbd.nsg13_lv_pmos[vdss]
.save @n.xota.xpbc.nsg13_lv_nmos[ids] @n.xota.xpbc.nsg13_lv_nmos[gm] @n.xota.xpbc.nsg13_lv_nmos[vds] @n.xota.xpbc.nsg13_lv_nmos[vdss]
.save @n.xota.xpbs.nsg13_lv_nmos[ids] @n.xota.xpbs.nsg13_lv_nmos[gm] @n.xota.xpbs.nsg13_lv_nmos[vds] @n.xota.xpbs.nsg13_lv_nmos[vdss]
.save v(outp) v(outn) v(inp) v(inn)

.control
set num_threads=1
* A plain op finds the balanced point (it may fall back to a transient op), and
* each sweep then walks out from it past the output level.
op
let cm_out = (v(outp)+v(outn))/2
echo "cm_out_v = $&cm_out"
foreach side 1 -1
  if $side = 1
    dc vsweep 0 8m 10u
    let target = 0.4
  else
    dc vsweep 0 -8m -10u
    let target = -0.4
  end
  let vod = v(outp)-v(outn)
  let vin = v(inp)-v(inn)
  let gain = deriv(vod)/deriv(vin)
  let index = vector(length(vod))
  meas dc at_index find index when vod=$&target
  meas dc gain_vv find gain when vod=$&target
  let k = floor(at_index+0.5)
  let worst = 1
  let worst_vdss = 1
  let margin = abs(@n.xota.xmt.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xmt.nsg13_lv_nmos[ids][k])/abs(@n.xota.xmt.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xmt.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xmt.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xm1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xm1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xm1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xm1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xm2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xm2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xm2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xm2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm3.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xm3.nsg13_lv_nmos[ids][k])/abs(@n.xota.xm3.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xm3.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xm3.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm4.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xm4.nsg13_lv_nmos[ids][k])/abs(@n.xota.xm4.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xm4.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xm4.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm5.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xm5.nsg13_lv_pmos[ids][k])/abs(@n.xota.xm5.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xm5.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xm5.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm6.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xm6.nsg13_lv_pmos[ids][k])/abs(@n.xota.xm6.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xm6.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xm6.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm7.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xm7.nsg13_lv_pmos[ids][k])/abs(@n.xota.xm7.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xm7.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xm7.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xm8.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xm8.nsg13_lv_pmos[ids][k])/abs(@n.xota.xm8.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xm8.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xm8.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbg1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xbg1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xbg1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xbg1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xbg1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbd1.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xbd1.nsg13_lv_pmos[ids][k])/abs(@n.xota.xbd1.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xbd1.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xbd1.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbm1.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xbm1.nsg13_lv_pmos[ids][k])/abs(@n.xota.xbm1.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xbm1.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xbm1.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbc1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xbc1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xbc1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xbc1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xbc1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbs1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xbs1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xbs1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xbs1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xbs1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbg2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xbg2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xbg2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xbg2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xbg2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbd2.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xbd2.nsg13_lv_pmos[ids][k])/abs(@n.xota.xbd2.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xbd2.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xbd2.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbm2.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xbm2.nsg13_lv_pmos[ids][k])/abs(@n.xota.xbm2.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xbm2.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xbm2.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbc2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xbc2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xbc2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xbc2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xbc2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xbs2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xbs2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xbs2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xbs2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xbs2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpg1.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xpg1.nsg13_lv_pmos[ids][k])/abs(@n.xota.xpg1.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xpg1.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xpg1.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpd1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpd1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpd1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpd1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpd1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpm1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpm1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpm1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpm1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpm1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpk1.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpk1.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpk1.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpk1.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpk1.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpc1.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xpc1.nsg13_lv_pmos[ids][k])/abs(@n.xota.xpc1.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xpc1.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xpc1.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xps1.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xps1.nsg13_lv_pmos[ids][k])/abs(@n.xota.xps1.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xps1.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xps1.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpg2.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xpg2.nsg13_lv_pmos[ids][k])/abs(@n.xota.xpg2.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xpg2.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xpg2.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpd2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpd2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpd2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpd2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpd2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpm2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpm2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpm2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpm2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpm2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpk2.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpk2.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpk2.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpk2.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpk2.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpc2.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xpc2.nsg13_lv_pmos[ids][k])/abs(@n.xota.xpc2.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xpc2.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xpc2.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xps2.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xps2.nsg13_lv_pmos[ids][k])/abs(@n.xota.xps2.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xps2.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xps2.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpbd.nsg13_lv_pmos[vds][k]) - 2*abs(@n.xota.xpbd.nsg13_lv_pmos[ids][k])/abs(@n.xota.xpbd.nsg13_lv_pmos[gm][k])
  let margin_vdss = abs(@n.xota.xpbd.nsg13_lv_pmos[vds][k]) - abs(@n.xota.xpbd.nsg13_lv_pmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpbc.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpbc.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpbc.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpbc.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpbc.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let margin = abs(@n.xota.xpbs.nsg13_lv_nmos[vds][k]) - 2*abs(@n.xota.xpbs.nsg13_lv_nmos[ids][k])/abs(@n.xota.xpbs.nsg13_lv_nmos[gm][k])
  let margin_vdss = abs(@n.xota.xpbs.nsg13_lv_nmos[vds][k]) - abs(@n.xota.xpbs.nsg13_lv_nmos[vdss][k])
  if margin < worst
    let worst = margin
  end
  if margin_vdss < worst_vdss
    let worst_vdss = margin_vdss
  end
  let a0 = db(abs(gain_vv))
  let worst_mv = 1000*worst
  let worst_vdss_mv = 1000*worst_vdss
  if $side = 1
    echo "a0_high_db = $&a0"
    echo "vds_margin_high_mv = $&worst_mv"
    echo "vdss_margin_high_mv = $&worst_vdss_mv"
    set margin_high = "$&worst_mv"
  else
    echo "a0_low_db = $&a0"
    echo "vds_margin_low_mv = $&worst_mv"
    echo "vdss_margin_low_mv = $&worst_vdss_mv"
    set margin_low = "$&worst_mv"
  end
end
let high = $margin_high
let low = $margin_low
let both = high
if low < high
  let both = low
end
echo "vds_margin_mv = $&both"
.endc
.end
