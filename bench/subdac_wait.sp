sub-DAC wait for the comparator decisions, inputs beside both thresholds after opposite decisions
.param vdd=1.2
.param threshold=0.0954
.param vpre=0.3
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/lazmdac.sp
.include ../bench/nextstage.sp
.option method=gear reltol=1e-3 trtol=20

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_source 0 0.8
VREFN refn_source 0 0.4
VVCM vcm_source 0 0.6
RREFP refp_source vrefp 20
RREFN refn_source vrefn 20
RVCM vcm_source vcm 20
IBIAS 0 ibias 10u

* LOGIC OUTPUTS
* Phases as the logic gives them, 0.22 ns after each clk4x edge, ticks of 6.25 ns from 12.5 ns.
* The tail runs at code 15 for 16 wake periods and then at code 7, with no tested cycle.
VPH1 l_ph1 0 pulse(0 {vdd} 12.72n 50p 50p 12.45n 25n)
VCAL l_cal 0 0
VPOL l_pol 0 0
VSTROBE l_strobe 0 0
VEN l_en 0 {vdd}
VMSEL l_msel 0 0
VTLOW l_tail_low 0 0
VTHIGH l_tail_high 0 pwl(0 0 412.72n 0 412.77n {vdd})

* INPUT
* Period 20 onwards alternates an opposite decision and a case, as stage 2 drives it: the value holds
* until 1 ns after this stage's phi1 and returns to vcm for phi2.
VINP src_rp 0 pwl(
+ 0 0.6 512.72n 0.6 512.82n {0.6+(-vpre)/2} 526.00n {0.6+(-vpre)/2}
+ 526.10n 0.6 537.72n 0.6 537.82n {0.6+(threshold+1e-3)/2} 551.00n {0.6+(threshold+1e-3)/2}
+ 551.10n 0.6 562.72n 0.6 562.82n {0.6+(vpre)/2} 576.00n {0.6+(vpre)/2}
+ 576.10n 0.6 587.72n 0.6 587.82n {0.6+(threshold-1e-3)/2} 601.00n {0.6+(threshold-1e-3)/2}
+ 601.10n 0.6 612.72n 0.6 612.82n {0.6+(-vpre)/2} 626.00n {0.6+(-vpre)/2}
+ 626.10n 0.6 637.72n 0.6 637.82n {0.6+(threshold+0.1e-3)/2} 651.00n {0.6+(threshold+0.1e-3)/2}
+ 651.10n 0.6 662.72n 0.6 662.82n {0.6+(vpre)/2} 676.00n {0.6+(vpre)/2}
+ 676.10n 0.6 687.72n 0.6 687.82n {0.6+(threshold-0.1e-3)/2} 701.00n {0.6+(threshold-0.1e-3)/2}
+ 701.10n 0.6 712.72n 0.6 712.82n {0.6+(vpre)/2} 726.00n {0.6+(vpre)/2}
+ 726.10n 0.6 737.72n 0.6 737.82n {0.6+(-threshold-1e-3)/2} 751.00n {0.6+(-threshold-1e-3)/2}
+ 751.10n 0.6 762.72n 0.6 762.82n {0.6+(-vpre)/2} 776.00n {0.6+(-vpre)/2}
+ 776.10n 0.6 787.72n 0.6 787.82n {0.6+(-threshold+1e-3)/2} 801.00n {0.6+(-threshold+1e-3)/2}
+ 801.10n 0.6 812.72n 0.6 812.82n {0.6+(vpre)/2} 826.00n {0.6+(vpre)/2}
+ 826.10n 0.6 837.72n 0.6 837.82n {0.6+(-threshold-0.1e-3)/2} 851.00n {0.6+(-threshold-0.1e-3)/2}
+ 851.10n 0.6 862.72n 0.6 862.82n {0.6+(-vpre)/2} 876.00n {0.6+(-vpre)/2}
+ 876.10n 0.6 887.72n 0.6 887.82n {0.6+(-threshold+0.1e-3)/2} 901.00n {0.6+(-threshold+0.1e-3)/2}
+ 901.10n 0.6
+ )
VINN src_rn 0 pwl(
+ 0 0.6 512.72n 0.6 512.82n {0.6-(-vpre)/2} 526.00n {0.6-(-vpre)/2}
+ 526.10n 0.6 537.72n 0.6 537.82n {0.6-(threshold+1e-3)/2} 551.00n {0.6-(threshold+1e-3)/2}
+ 551.10n 0.6 562.72n 0.6 562.82n {0.6-(vpre)/2} 576.00n {0.6-(vpre)/2}
+ 576.10n 0.6 587.72n 0.6 587.82n {0.6-(threshold-1e-3)/2} 601.00n {0.6-(threshold-1e-3)/2}
+ 601.10n 0.6 612.72n 0.6 612.82n {0.6-(-vpre)/2} 626.00n {0.6-(-vpre)/2}
+ 626.10n 0.6 637.72n 0.6 637.82n {0.6-(threshold+0.1e-3)/2} 651.00n {0.6-(threshold+0.1e-3)/2}
+ 651.10n 0.6 662.72n 0.6 662.82n {0.6-(vpre)/2} 676.00n {0.6-(vpre)/2}
+ 676.10n 0.6 687.72n 0.6 687.82n {0.6-(threshold-0.1e-3)/2} 701.00n {0.6-(threshold-0.1e-3)/2}
+ 701.10n 0.6 712.72n 0.6 712.82n {0.6-(vpre)/2} 726.00n {0.6-(vpre)/2}
+ 726.10n 0.6 737.72n 0.6 737.82n {0.6-(-threshold-1e-3)/2} 751.00n {0.6-(-threshold-1e-3)/2}
+ 751.10n 0.6 762.72n 0.6 762.82n {0.6-(-vpre)/2} 776.00n {0.6-(-vpre)/2}
+ 776.10n 0.6 787.72n 0.6 787.82n {0.6-(-threshold+1e-3)/2} 801.00n {0.6-(-threshold+1e-3)/2}
+ 801.10n 0.6 812.72n 0.6 812.82n {0.6-(vpre)/2} 826.00n {0.6-(vpre)/2}
+ 826.10n 0.6 837.72n 0.6 837.82n {0.6-(-threshold-0.1e-3)/2} 851.00n {0.6-(-threshold-0.1e-3)/2}
+ 851.10n 0.6 862.72n 0.6 862.82n {0.6-(-vpre)/2} 876.00n {0.6-(-vpre)/2}
+ 876.10n 0.6 887.72n 0.6 887.82n {0.6-(-threshold+0.1e-3)/2} 901.00n {0.6-(-threshold+0.1e-3)/2}
+ 901.10n 0.6
+ )
RRP src_rp inp_res 500
RRN src_rn inn_res 500
VSP src_sp 0 0.6
VSN src_sn 0 0.6
RSP src_sp inp_sen 2k
RSN src_sn inn_sen 2k

* NEXT STAGE
* Samples in this stage's phi2 and holds 0.15 ns after the period ends, reset in tick 1.
VNXS nxs 0 pulse(0 {vdd+0.6} 25.4n 100p 100p 12.05n 25n)
VNXR nxr 0 pulse(0 {vdd+0.6} 18.95n 100p 100p 5.65n 25n)

XDUT inp_res inn_res inp_sen inn_sen outp outn vrefp vrefn vcm ibias
+ l_ph1 l_cal l_pol l_strobe l_en l_msel l_tail_low l_tail_low l_tail_low l_tail_low l_tail_low l_tail_low l_tail_low
+ l_tail_high l_tail_high l_tail_high l_tail_high l_tail_high l_tail_high l_tail_high l_tail_high
+ hi lo settled vdd 0 lazmdac_analog
XNEXT outp outn holdp holdn vcm nxs nxr vdd 0 nextstage

.tran 50p 937.5n 0 3.125n uic

.control
set num_threads=1
save vdd hi lo holdp holdn src_rp src_rn xdut.dacp xdut.dacn xdut.dacz xdut.cmp_clk
run

let tick = 6.25n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let points = length(time)
let later = time[1,points-1]

* SWITCH EDGES
* A sub-DAC switch that turns on is counted once for each rising crossing of vdd/2.
let on_p = v(xdut.dacp) gt half
let on_n = v(xdut.dacn) gt half
let on_z = v(xdut.dacz) gt half
let rise_p = on_p[1,points-1] * (1 - on_p[0,points-2])
let rise_n = on_n[1,points-1] * (1 - on_n[0,points-2])
let rise_z = on_z[1,points-1] * (1 - on_z[0,points-2])

* STATIC OFFSET
* Taken from the last mid-scale period before the cases.
let begin = (2 + 4 * 19) * tick
let hold_at = begin + 4.5 * tick
meas tran offset_p find v(holdp) at=$&hold_at
meas tran offset_n find v(holdn) at=$&hold_at
let offset = offset_p - offset_n

* CASES
* Each case prints its applied input, the number of sub-DAC switches turned on in its phi2 (exactly one,
* and that of the decision), the decision as the logic reads it at tick 3, the time from the strobe to the
* first switch, and the residue error against its own decision.
set input_label = "_input_mv"
set switches_label = "_switches"
set decision_label = "_decision"
set wait_label = "_wait_ns"
set error_label = "_error_mv"
let failures = 0
let worst = 0
let number = 0
foreach name hi_above_1mv hi_below_1mv hi_above_100uv hi_below_100uv lo_below_1mv lo_above_1mv lo_below_100uv lo_above_100uv
  let period = 21 + 2 * number
  let begin = (2 + 4 * period) * tick
  let phi2 = begin + 2 * tick
  let finish = begin + 4 * tick
  let inside = (later gt phi2) * (later lt finish)
  let count_p = floor(mean(rise_p * inside) * (points - 1) + 0.5)
  let count_n = floor(mean(rise_n * inside) * (points - 1) + 0.5)
  let count_z = floor(mean(rise_z * inside) * (points - 1) + 0.5)
  let switches = count_p + count_n + count_z

  let read = begin + 3 * tick
  meas tran hi_read find v(hi) at=$&read
  meas tran lo_read find v(lo) at=$&read
  let decision = 0
  if hi_read gt half
    let decision = decision + 1
  end
  if lo_read gt half
    let decision = decision - 1
  end
  let chosen = count_p * (decision eq 1) + count_n * (decision eq -1) + count_z * (decision eq 0)

  let sample = begin + 2 * tick
  meas tran input_p find v(src_rp) at=$&sample
  meas tran input_n find v(src_rn) at=$&sample
  let vin = input_p - input_n
  let start_from = phi2 - 1n
  meas tran strobe when v(xdut.cmp_clk)=$&half rise=1 from=$&start_from
  let edges = (rise_p + rise_n + rise_z) * inside
  let first_on = vecmin(later + 1 - edges)
  let wait = first_on - strobe
  let hold_at = finish + 0.5 * tick
  meas tran hold_p find v(holdp) at=$&hold_at
  meas tran hold_n find v(holdn) at=$&hold_at
  let error = hold_p - hold_n - 2 * vin + decision * 0.4 - offset
  if (switches ne 1) or (chosen ne 1)
    let failures = failures + 1
  end
  if abs(error) gt worst
    let worst = abs(error)
  end

  let vin_mv = 1000 * vin
  let wait_ns = 1e9 * wait
  let error_mv = 1000 * error
  set key = "$name$input_label"
  echo $key = $&vin_mv
  set key = "$name$switches_label"
  echo $key = $&switches
  set key = "$name$decision_label"
  echo $key = $&decision
  set key = "$name$wait_label"
  echo $key = $&wait_ns
  set key = "$name$error_label"
  echo $key = $&error_mv
  let number = number + 1
end

* REPORT
let offset_mv = 1000 * offset
let residue_error_max_pct = 100 * worst / 0.8
print offset_mv
print failures
print residue_error_max_pct
.endc
.end
