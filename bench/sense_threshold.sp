sense comparator threshold in both polarities
.param vdd=1.2
.param polarity=1 residue=0.36 release=0 cm=0 slope=0
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/bootstrap.sp
.include ../spice/sense.sp
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refp_source 0 0.8
Vrefn refn_source 0 0.4
Vcm vcm_source 0 0.6
Rrefp refp_source vrefp 20
Rrefn refn_source vrefn 20
Rcm vcm_source vcm 20

* RESIDUE
* Preset to -Vref (polarity 1) or +Vref (polarity 0) while rst is high, then the step, counted in the
* direction of the step. The plain cases (release = 0) hold the preset through the amplifier's 200 ohm and
* ramp in 1 ns from 5.3 ns to the test residue at a fixed common mode. The stage cases (release = 1) hold
* the preset through 1.5 kohm until phi1 ends at 5.26 ns, then hand the outputs to the amplifier, which
* moves the common mode by cm during its 1 ns fast step and then ramps the differential at slope (V/s)
* through the test residue at the strobe, 11.34 ns.
.param direction={polarity > 0.5 ? 1 : -1}
.param tstart={release > 0.5 ? 5.26e-9 : 5.3e-9}
.param tstrobe=11.34e-9
.param dfast={residue - slope*(tstrobe - tstart - 1e-9)}
.param dend={residue + slope*(20e-9 - tstrobe)}
Vpresetp presetp 0 {0.6-direction*0.2}
Vpresetn presetn 0 {0.6+direction*0.2}
Vampp ampp 0 pwl(0 {0.6-direction*0.2} {tstart} {0.6-direction*0.2} {tstart+1e-9} {0.6+cm+direction*dfast/2} 20n {0.6+cm+direction*dend/2})
Vampn ampn 0 pwl(0 {0.6+direction*0.2} {tstart} {0.6+direction*0.2} {tstart+1e-9} {0.6+cm-direction*dfast/2} 20n {0.6+cm-direction*dend/2})
Vgpre gpre 0 pwl(0 {release} {tstart} {release} {tstart+20e-12} 0)
Vgamp gamp 0 pwl(0 {1-release} {tstart} {1-release} {tstart+20e-12} 1)
Bpresetp outp presetp i = v(gpre) * (v(outp) - v(presetp)) / 1500
Bpresetn outn presetn i = v(gpre) * (v(outn) - v(presetn)) / 1500
Bampp outp ampp i = v(gamp) * (v(outp) - v(ampp)) / 200
Bampn outn ampn i = v(gamp) * (v(outn) - v(ampn)) / 200
Coutp outp 0 250f
Coutn outn 0 250f

* CONTROLS
* The strobe comes 6.25 ns after rst falls, as at tick 3 in the 10-bit mode. en is high from the start
* of the tested period to the end of tick 3, after the strobe.
Vpol pol_source 0 {polarity*vdd}
Rpol pol_source pol 200
Vrst rst_source 0 pwl(0 {vdd} 5n {vdd} 5.08n 0)
Rrst rst_source rst 200
Vclk clk_source 0 pwl(0 0 11.3n 0 11.38n {vdd} 14n {vdd} 14.08n 0)
Rclk clk_source clk 200
Ven en_source 0 pwl(0 0 0.2n 0 0.28n {vdd} 15n {vdd} 15.08n 0)
Ren en_source en 200

Xsense outp outn vrefp vrefn vcm pol rst clk en q vdd vss sense
Cq q 0 10f

.tran 20p 16n
.save v(q) v(outp) v(outn) i(vdd)

.control
set num_threads=1

* PLAIN STEPS
* the residue of the step at the strobe, from presets of exactly -+0.4 V
alterparam release = 0
alterparam cm = 0
alterparam slope = 0
alterparam polarity = 1
let lo = 0.30
let hi = 0.42
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam residue = $&mid
  reset
  run
  meas tran qend find v(q) at=15.9n
  if qend > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let k = k + 1
end
let threshold_pos_mv = 500 * (lo + hi)

alterparam polarity = 0
let lo = 0.30
let hi = 0.42
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam residue = $&mid
  reset
  run
  meas tran qend find v(q) at=15.9n
  if qend > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let k = k + 1
end
let threshold_neg_mv = 500 * (lo + hi)

* STEPS AS IN THE STAGE
* Preset release through 1.5 kohm, a common-mode move of -50 mV or +50 mV during the step, and the
* residue still ramping at 29 mV/ns through the strobe. The figure is the step measured at the outputs,
* from their level at the end of the autozero to their level at the strobe, less 400 mV, so 360 mV is
* nominal as in the plain cases.
* cases 0 to 3: positive step with the common mode down, then up; negative step down, then up
let case_mv = vector(4)
let case_found = vector(4)
alterparam release = 1
alterparam slope = 29e6
let c = 0
while c < 4
  let p = 1 - floor(c / 2)
  let m = 0.1 * (c - 2 * floor(c / 2)) - 0.05
  let dir = 2 * p - 1
  alterparam polarity = $&p
  alterparam cm = $&m
  let lo = 0.28
  let hi = 0.44
  let step_lo = 0
  let step_hi = 0
  let k = 0
  while k < 11
    let mid = (lo + hi) / 2
    alterparam residue = $&mid
    reset
    run
    meas tran qend find v(q) at=15.9n
    meas tran pp find v(outp) at=4.99n
    meas tran pn find v(outn) at=4.99n
    meas tran sp find v(outp) at=11.34n
    meas tran sn find v(outn) at=11.34n
    let step = dir * ((sp - sn) - (pp - pn))
    if qend > 0.5
      let hi = mid
      let step_hi = step
    else
      let lo = mid
      let step_lo = step
    end
    destroy
    let k = k + 1
  end
  let case_mv[c] = 500 * (step_lo + step_hi) - 400
  * a search that never changed one bound has not bracketed the threshold
  let case_found[c] = (step_lo ne 0) * (step_hi ne 0)
  let c = c + 1
end
let threshold_pos_cmdown_mv = case_mv[0]
let threshold_pos_cmup_mv = case_mv[1]
let threshold_neg_cmdown_mv = case_mv[2]
let threshold_neg_cmup_mv = case_mv[3]
let threshold_bracketed = case_found[0] * case_found[1] * case_found[2] * case_found[3]

* SUPPLY CURRENT WITH EN LOW
* the last case run on to 20 ns, averaged over its last 0.5 ns, 4.5 ns after en fell
let sense_idle_ua = 0
tran 20p 20n
meas tran idle avg i(vdd) from=19.5n to=20n
let sense_idle_ua = -1e6 * idle
destroy

print threshold_pos_mv
print threshold_neg_mv
print threshold_pos_cmdown_mv
print threshold_pos_cmup_mv
print threshold_neg_cmdown_mv
print threshold_neg_cmup_mv
print threshold_bracketed
print sense_idle_ua
.endc
.end
