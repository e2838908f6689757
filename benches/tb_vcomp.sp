* tb_vcomp vctrl window comparators, trip points, current and leakage

* Supply the comparators from separate sources
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}

* Hold vreg at the regulator's nominal level and at both ends of its range
* The ends are the lowest and highest vreg of tb_ldo over tt, ss and ff,
* both temperatures and 0.2 to 1.0 mA of ring load (doc/blocks/ldo.rst).
Vreg vreg 0 0.55
Vreg_lk vreg_lk 0 0.55
Vreg_min vreg_min 0 0.5440
Vreg_max vreg_max 0 0.5574

* Ramp vctrl from 0.15 to 0.50 V and back, 10 us each way, through the filter's 4 kOhm
* and onto its 1.4 pF, which also keep the comparators' kickback off vctrl
Vramp vramp 0 dc 0.15 pwl(0 0.15 1u 0.15 11u 0.50 12u 0.50 22u 0.15)
Rramp vramp vctrl {4k*res_scale}
Cvctrl vctrl 0 {1.4p*cap_scale}
Xdut vctrl vc_hi vc_lo vreg vddc 0 vcomp
Xmin vctrl min_hi min_lo vreg_min vdd 0 vcomp
Xmax vctrl max_hi max_lo vreg_max vdd 0 vcomp

* Load each output with the logic's flip-flop input
* The D pin of DFFHQNx1_ASAP7_75t_R is the gate pair NM2 and NM14 (3 RVT fins
* each) with 0.13 fF of extracted wiring. The whole kit cell stops the operating
* point at the project's reltol of 1e-4, so the benches load with these alone.
Xload_hi vc_hi vdd 0 dpin
Xload_lo vc_lo vdd 0 dpin
Xload_min_hi min_hi vdd 0 dpin
Xload_min_lo min_lo vdd 0 dpin
Xload_max_hi max_hi vdd 0 dpin
Xload_max_lo max_lo vdd 0 dpin
.subckt dpin d vdd vss
Nn dx d vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
Np dx d vdd vdd pmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
Cd d vss 0.13f
Cw_dx dx vss {0.15f*wire_scale}
.ends dpin

* Step a fourth copy's vctrl to 5 mV either side of each threshold for the
* leakage, because at the threshold itself the comparator sits at its balance
* point. Each level is held 3 us or more and read over its last 0.5 us.
Vlk vlk 0 pwl(0 0.3 0.5u 0.3 1u 0.215 4.5u 0.215 5u 0.225 8u 0.225 8.5u 0.425 12u 0.425 12.5u 0.435 22u 0.435)
Xleak vlk lk_hi lk_lo vreg_lk vddl 0 vcomp

* Damp the trapezoidal rule (xmu 0.1 in place of 0.5), and hold the local
* truncation error to a seventh of ngspice's default (trtol 1 in place of 7),
* because at ss, -20 C and 0.735 V the step collapsed on vctrl as a comparator
* tripped with either alone. With 256-fin inputs the step also collapsed at ff,
* -20 C and 0.735 V on the falling ramp, and a relative tolerance of 1e-3 (the
* ring tables' own) carries it through; at 1e-3, 1e-4 with a 0.1 ns step, and
* 1e-4 with xmu 0.3 that run read the same trip points within 1 uV.
.options method=trap xmu=0.1 trtol=1 reltol=1e-3

.control
set num_threads=1

* Keep the figures of several analyses in the const plot
setplot const
let failed = 0
let leak_lo_pa = 0
let leak_hi_pa = 0

echo "tb_vcomp: transient, vctrl up and down over 22 us"
tran 0.1n 22u 0 0.2n
let tlast = time[length(time) - 1]
if tlast lt 21.9e-6
  echo "error: transient stopped at $&tlast s"
  let failed = failed + 1
end

* Find the four trip points
let vsup = v(vdd)[0]
let half = vsup / 2
let t_hi_r = -1
let t_hi_f = -1
let t_lo_f = -1
let t_lo_r = -1
meas tran t_hi_r when v(vc_hi)=$&half rise=1 from=1u to=11.5u
meas tran t_lo_f when v(vc_lo)=$&half fall=1 from=1u to=11.5u
meas tran t_hi_f when v(vc_hi)=$&half fall=1 from=12u to=22u
meas tran t_lo_r when v(vc_lo)=$&half rise=1 from=12u to=22u
if t_hi_r lt 0 or t_hi_f lt 0 or t_lo_f lt 0 or t_lo_r lt 0
  echo "error: a comparator did not trip in its ramp"
  let failed = failed + 1
  let t_hi_r = 1u
  let t_hi_f = 1u
  let t_lo_f = 1u
  let t_lo_r = 1u
end
meas tran hi_rise_v find v(vctrl) at=$&t_hi_r
meas tran hi_fall_v find v(vctrl) at=$&t_hi_f
meas tran lo_fall_v find v(vctrl) at=$&t_lo_f
meas tran lo_rise_v find v(vctrl) at=$&t_lo_r

* Check the levels well away from the thresholds
meas tran hi_at_low find v(vc_hi) at=1u
meas tran lo_at_low find v(vc_lo) at=1u
meas tran hi_at_high find v(vc_hi) at=12u
meas tran lo_at_high find v(vc_lo) at=12u
let levels_ok = hi_at_low lt 0.05 * vsup and lo_at_low gt 0.95 * vsup and hi_at_high gt 0.95 * vsup and lo_at_high lt 0.05 * vsup
echo "levels_ok = $&levels_ok"
if levels_ok eq 0
  let failed = failed + 1
end

echo "tb_vcomp: trip points"
if failed eq 0
  echo "hi_rise_v = $&hi_rise_v"
  echo "hi_fall_v = $&hi_fall_v"
  echo "lo_fall_v = $&lo_fall_v"
  echo "lo_rise_v = $&lo_rise_v"
  let hi_rise_err_mv = (hi_rise_v - 0.43) * 1e3
  let hi_fall_err_mv = (hi_fall_v - 0.43) * 1e3
  let lo_fall_err_mv = (lo_fall_v - 0.22) * 1e3
  let lo_rise_err_mv = (lo_rise_v - 0.22) * 1e3
  echo "hi_rise_err_mv = $&hi_rise_err_mv"
  echo "hi_fall_err_mv = $&hi_fall_err_mv"
  echo "lo_fall_err_mv = $&lo_fall_err_mv"
  echo "lo_rise_err_mv = $&lo_rise_err_mv"
end

* Find the trip points with vreg at the ends of its range
foreach c min max
  let tr = -1
  let tf = -1
  let lr = -1
  let lf = -1
  meas tran tr when v({$c}_hi)=$&half rise=1 from=1u to=11.5u
  meas tran lf when v({$c}_lo)=$&half fall=1 from=1u to=11.5u
  meas tran tf when v({$c}_hi)=$&half fall=1 from=12u to=22u
  meas tran lr when v({$c}_lo)=$&half rise=1 from=12u to=22u
  if tr lt 0 or tf lt 0 or lr lt 0 or lf lt 0
    echo "error: a comparator with vreg at its $c did not trip"
    let failed = failed + 1
  else
    meas tran {$c}_hi_rise find v(vctrl) at=$&tr
    meas tran {$c}_hi_fall find v(vctrl) at=$&tf
    meas tran {$c}_lo_fall find v(vctrl) at=$&lf
    meas tran {$c}_lo_rise find v(vctrl) at=$&lr
  end
end
if failed eq 0
  let hi_min_mv = (min_hi_rise - 0.43) * 1e3
  let hi_max_mv = (max_hi_rise - 0.43) * 1e3
  let lo_min_mv = (min_lo_fall - 0.22) * 1e3
  let lo_max_mv = (max_lo_fall - 0.22) * 1e3
  echo "vreg_range_hi_mv = $&hi_min_mv $&hi_max_mv"
  echo "vreg_range_lo_mv = $&lo_min_mv $&lo_max_mv"
  let worst = 0
  foreach e hi_rise_err_mv hi_fall_err_mv lo_fall_err_mv lo_rise_err_mv
    let worst = (worst + abs($e) + abs(worst - abs($e))) / 2
  end
  echo "nominal_error_mv = $&worst"
  foreach e min_hi_rise min_hi_fall max_hi_rise max_hi_fall
    let d = abs($e - 0.43) * 1e3
    let worst = (worst + d + abs(worst - d)) / 2
  end
  foreach e min_lo_rise min_lo_fall max_lo_rise max_lo_fall
    let d = abs($e - 0.22) * 1e3
    let worst = (worst + d + abs(worst - d)) / 2
  end
  echo "threshold_error_mv = $&worst"
else
  echo "error: no threshold error, $&failed measurements failed"
end
if failed eq 0
  let updown_hi = (hi_rise_v - hi_fall_v) * 1e3
  let updown_lo = (lo_fall_v - lo_rise_v) * 1e3
  echo "updown_hi_mv = $&updown_hi"
  echo "updown_lo_mv = $&updown_lo"
end

* Read the leakage in the transient, because a cold operating point 5 mV
* from a threshold failed at -20 C once the comparators were resized
echo "tb_vcomp: leakage into vctrl near 0.22 and 0.43 V"
meas tran leak_a avg i(vlk) from=4u to=4.5u
meas tran leak_b avg i(vlk) from=7.5u to=8u
meas tran leak_c avg i(vlk) from=11.5u to=12u
meas tran leak_d avg i(vlk) from=21.5u to=22u
let leak_a = abs(leak_a) * 1e12
let leak_b = abs(leak_b) * 1e12
let leak_c = abs(leak_c) * 1e12
let leak_d = abs(leak_d) * 1e12
let leak_lo_pa = (leak_a + leak_b + abs(leak_a - leak_b)) / 2
let leak_hi_pa = (leak_c + leak_d + abs(leak_c - leak_d)) / 2
echo "leak_022_pa = $&leak_lo_pa"
echo "leak_043_pa = $&leak_hi_pa"
let leak_pa = (leak_lo_pa + leak_hi_pa + abs(leak_lo_pa - leak_hi_pa)) / 2
echo "leak_pa = $&leak_pa"

echo "tb_vcomp: supply current"
let i_dd = -1
let i_ref = -1
meas tran i_dd avg i(vddc) from=2u to=10u
meas tran i_ref avg i(vreg) from=2u to=10u
let supply_ua = -i_dd * 1e6
let vreg_ua = -i_ref * 1e6
let total_ua = supply_ua + vreg_ua
echo "supply_ua = $&supply_ua"
echo "vreg_load_ua = $&vreg_ua"
echo "total_current_ua = $&total_ua"
echo "measure_failures = $&failed"
.endc

.end
