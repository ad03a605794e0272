sense comparator threshold in both polarities
.param vdd=1.2
.param polarity=1 residue=0.36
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
* Preset to -Vref (polarity 1) or +Vref (polarity 0) while rst is high, then a
* 1 ns ramp to the test residue, which is counted in the direction of the step.
.param direction={polarity > 0.5 ? 1 : -1}
Voutp outp_source 0 pwl(0 {0.6-direction*0.2} 5.3n {0.6-direction*0.2} 6.3n {0.6+direction*residue/2})
Voutn outn_source 0 pwl(0 {0.6+direction*0.2} 5.3n {0.6+direction*0.2} 6.3n {0.6-direction*residue/2})
Routp outp_source outp 200
Routn outn_source outn 200
Coutp outp 0 250f
Coutn outn 0 250f

* CONTROLS
* The strobe comes 6.25 ns after rst falls, as at tick 3 in the 10-bit mode.
Vpol pol_source 0 {polarity*vdd}
Rpol pol_source pol 200
Vrst rst_source 0 pwl(0 {vdd} 5n {vdd} 5.08n 0)
Rrst rst_source rst 200
Vclk clk_source 0 pwl(0 0 11.3n 0 11.38n {vdd} 14n {vdd} 14.08n 0)
Rclk clk_source clk 200

Xsense outp outn vrefp vrefn vcm pol rst clk vdd q vdd vss sense
Cq q 0 10f

.tran 20p 15n
.save v(q)

.control
set num_threads=1

* POSITIVE STEP
alterparam polarity = 1
let lo = 0.30
let hi = 0.42
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam residue = $&mid
  reset
  run
  meas tran qend find v(q) at=14.9n
  if qend > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let k = k + 1
end
let threshold_pos_mv = 500 * (lo + hi)

* NEGATIVE STEP
alterparam polarity = 0
let lo = 0.30
let hi = 0.42
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam residue = $&mid
  reset
  run
  meas tran qend find v(q) at=14.9n
  if qend > 0.5
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let k = k + 1
end
let threshold_neg_mv = 500 * (lo + hi)

print threshold_pos_mv
print threshold_neg_mv
.endc
.end
