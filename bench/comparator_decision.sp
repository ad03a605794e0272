comparator threshold and decision time
.param vdd=1.2
.param vcm=0.6 vpre=-0.3 vtest=0.1
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/comparator.sp
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refp_source 0 0.8
Vrefn refn_source 0 0.4
Rrefp refp_source refp 20
Rrefn refn_source refn 20

* INPUTS
* The first strobe decides a large input of the opposite sign (vpre), so any
* memory of it in the latch would show in the second strobe, on the test input.
* The second strobe lasts 4 ns so that inputs near the threshold resolve before reset.
Vinp inp_source 0 pwl(0 {vcm+vpre/2} 2.2n {vcm+vpre/2} 2.3n {vcm+vtest/2})
Vinn inn_source 0 pwl(0 {vcm-vpre/2} 2.2n {vcm-vpre/2} 2.3n {vcm-vtest/2})
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Cinp inp 0 200f
Cinn inn 0 200f

* CLOCK AND LOAD
Vclk clk_source 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 5.5n 0 5.55n {vdd} 9.5n {vdd} 9.55n 0)
Rclk clk_source clk 100
Xcmp inp inn refp refn clk q qn vdd vss comparator
Cq q 0 10f
Cqn qn 0 10f

.tran 2p 10.5n
.save v(q) v(qn) v(clk) v(inp) v(inn) v(vdd) i(Vdd)

.control
set num_threads=1

* THRESHOLD SEARCH
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
set half = "$&half"
destroy
let lo = 0
let hi = 0.25
let k = 0
while k < 14
  let mid = (lo + hi) / 2
  alterparam vtest = $&mid
  reset
  run
  meas tran qend find v(q) at=9.45n
  if qend > $half
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let k = k + 1
end
let threshold = (lo + hi) / 2

* DECISION ONE MILLIVOLT ABOVE
* Results are kept in control variables, which survive the change of plot.
let vtest_up = threshold + 1m
set threshold = "$&threshold"
set vtest_up = "$&vtest_up"
alterparam vpre = -0.3
alterparam vtest = $vtest_up
reset
run
meas tran tclk when v(clk)=$half rise=2
meas tran tq when v(q)=$half rise=1 from=5.4n
let delay = tq - tclk
set decision_rise = "$&delay"
meas tran cleared_q max v(q) from=3n to=5.5n
meas tran cleared_qn max v(qn) from=3n to=5.5n
let cleared = max(cleared_q, cleared_qn)
set cleared = "$&cleared"
meas tran wrong_up max v(qn) from=5.5n to=9.5n
set wrong_up = "$&wrong_up"
let vdiff = v(inp) - v(inn) - $vtest_up
meas tran kick_max max vdiff from=5.5n to=9.5n
meas tran kick_min min vdiff from=5.5n to=9.5n
let kick = max(abs(kick_max), abs(kick_min))
set kick = "$&kick"
meas tran supply_charge integ i(Vdd) from=5.4n to=10.4n
set charge = "$&supply_charge"

* DECISION ONE MILLIVOLT BELOW
let vtest_down = $threshold - 1m
set vtest_down = "$&vtest_down"
alterparam vpre = 0.3
alterparam vtest = $vtest_down
reset
run
meas tran tclk when v(clk)=$half rise=2
meas tran tq when v(qn)=$half rise=1 from=5.4n
let delay = tq - tclk
set decision_fall = "$&delay"
meas tran cleared_q max v(q) from=3n to=5.5n
meas tran cleared_qn max v(qn) from=3n to=5.5n
let cleared = max($cleared, max(cleared_q, cleared_qn))
set cleared = "$&cleared"
meas tran wrong_down max v(q) from=5.5n to=9.5n
let wrong = max($wrong_up, wrong_down)
set wrong = "$&wrong"

* REPORT
let threshold_mv = 1000 * $threshold
let decision_rise_ns = 1e9 * $decision_rise
let decision_fall_ns = 1e9 * $decision_fall
let decision_ns = max(decision_rise_ns, decision_fall_ns)
let kickback_mv = 1000 * $kick
let decision_charge_fc = -1e15 * $charge
let cleared_mv = 1000 * $cleared
let wrong_output_mv = 1000 * $wrong
print threshold_mv
print decision_rise_ns
print decision_fall_ns
print decision_ns
print kickback_mv
print decision_charge_fc
print cleared_mv
print wrong_output_mv
.endc
.end
