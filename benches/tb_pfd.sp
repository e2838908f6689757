* tb_pfd dual-edge detector transfer, reset pulse and frequency detection

* supplies, the zero-error detector on its own source for its current
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddz vddz 0 {vdd}
Vmid vmid 0 {vdd/2}

* reference, 250 MHz at 50% and 45% duty
Vref refs 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vrefz refzs 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vref45 ref45s 0 PULSE(0 {vdd} 1n 20p 20p 1.78n 4n)

* feedback at each phase offset, lagging is positive
Vfb_m100 fbs_m100 0 PULSE(0 {vdd} 900p 20p 20p 1.98n 4n)
Vfb_m20 fbs_m20 0 PULSE(0 {vdd} 980p 20p 20p 1.98n 4n)
Vfb_m5 fbs_m5 0 PULSE(0 {vdd} 995p 20p 20p 1.98n 4n)
Vfb_m1 fbs_m1 0 PULSE(0 {vdd} 999p 20p 20p 1.98n 4n)
Vfb_z fbs_z 0 PULSE(0 {vdd} 1000p 20p 20p 1.98n 4n)
Vfb_p1 fbs_p1 0 PULSE(0 {vdd} 1001p 20p 20p 1.98n 4n)
Vfb_p5 fbs_p5 0 PULSE(0 {vdd} 1005p 20p 20p 1.98n 4n)
Vfb_p20 fbs_p20 0 PULSE(0 {vdd} 1020p 20p 20p 1.98n 4n)
Vfb_p100 fbs_p100 0 PULSE(0 {vdd} 1100p 20p 20p 1.98n 4n)
Vfb_duty fbs_duty 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vfb_freq fbs_freq 0 PULSE(0 {vdd} 2.7n 20p 20p 2.06333n 4.16667n)

* detectors, each input through 200 Ohm
* Each output drives a 56-fin gate (about 1.5 fF) as a stand-in for the pump's
* switch gates, heavier than the present pump input so that its sizing can grow.
Rref_m100 refs ref_m100 200
Rfb_m100 fbs_m100 fb_m100 200
Xdut_m100 ref_m100 fb_m100 up_m100 upb_m100 dn_m100 dnb_m100 vdd vss pfd
Nld_up_m100 vmid up_m100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_m100 vmid upb_m100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_m100 vmid dn_m100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_m100 vmid dnb_m100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_m20 refs ref_m20 200
Rfb_m20 fbs_m20 fb_m20 200
Xdut_m20 ref_m20 fb_m20 up_m20 upb_m20 dn_m20 dnb_m20 vdd vss pfd
Nld_up_m20 vmid up_m20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_m20 vmid upb_m20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_m20 vmid dn_m20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_m20 vmid dnb_m20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_m5 refs ref_m5 200
Rfb_m5 fbs_m5 fb_m5 200
Xdut_m5 ref_m5 fb_m5 up_m5 upb_m5 dn_m5 dnb_m5 vdd vss pfd
Nld_up_m5 vmid up_m5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_m5 vmid upb_m5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_m5 vmid dn_m5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_m5 vmid dnb_m5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_m1 refs ref_m1 200
Rfb_m1 fbs_m1 fb_m1 200
Xdut_m1 ref_m1 fb_m1 up_m1 upb_m1 dn_m1 dnb_m1 vdd vss pfd
Nld_up_m1 vmid up_m1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_m1 vmid upb_m1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_m1 vmid dn_m1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_m1 vmid dnb_m1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_z refzs ref_z 200
Rfb_z fbs_z fb_z 200
Xdut_z ref_z fb_z up_z upb_z dn_z dnb_z vddz vss pfd
Nld_up_z vmid up_z vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_z vmid upb_z vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_z vmid dn_z vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_z vmid dnb_z vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_p1 refs ref_p1 200
Rfb_p1 fbs_p1 fb_p1 200
Xdut_p1 ref_p1 fb_p1 up_p1 upb_p1 dn_p1 dnb_p1 vdd vss pfd
Nld_up_p1 vmid up_p1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_p1 vmid upb_p1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_p1 vmid dn_p1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_p1 vmid dnb_p1 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_p5 refs ref_p5 200
Rfb_p5 fbs_p5 fb_p5 200
Xdut_p5 ref_p5 fb_p5 up_p5 upb_p5 dn_p5 dnb_p5 vdd vss pfd
Nld_up_p5 vmid up_p5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_p5 vmid upb_p5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_p5 vmid dn_p5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_p5 vmid dnb_p5 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_p20 refs ref_p20 200
Rfb_p20 fbs_p20 fb_p20 200
Xdut_p20 ref_p20 fb_p20 up_p20 upb_p20 dn_p20 dnb_p20 vdd vss pfd
Nld_up_p20 vmid up_p20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_p20 vmid upb_p20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_p20 vmid dn_p20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_p20 vmid dnb_p20 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_p100 refs ref_p100 200
Rfb_p100 fbs_p100 fb_p100 200
Xdut_p100 ref_p100 fb_p100 up_p100 upb_p100 dn_p100 dnb_p100 vdd vss pfd
Nld_up_p100 vmid up_p100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_p100 vmid upb_p100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_p100 vmid dn_p100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_p100 vmid dnb_p100 vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_duty ref45s ref_duty 200
Rfb_duty fbs_duty fb_duty 200
Xdut_duty ref_duty fb_duty up_duty upb_duty dn_duty dnb_duty vdd vss pfd
Nld_up_duty vmid up_duty vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_duty vmid upb_duty vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_duty vmid dn_duty vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_duty vmid dnb_duty vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

Rref_freq refs ref_freq 200
Rfb_freq fbs_freq fb_freq 200
Xdut_freq ref_freq fb_freq up_freq upb_freq dn_freq dnb_freq vdd vss pfd
Nld_up_freq vmid up_freq vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_upb_freq vmid upb_freq vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dn_freq vmid dn_freq vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}
Nld_dnb_freq vmid dnb_freq vmid vss nmos_lvt l=20n nfin=56 asej={56*fin_area} adej={56*fin_area} psej={56*fin_edge+end_edge} pdej={56*fin_edge+end_edge}

* one more detector at zero error into the pump and filter, mid band and gain
Rref_pump refs ref_pump 200
Rfb_pump fbs_z fb_pump 200
Xdut_pump ref_pump fb_pump up_pump upb_pump dn_pump dnb_pump vdd vss pfd
Xcp up_pump upb_pump dn_pump dnb_pump vctrl vdd vss vss vdd vdd vss cp
Xlf vctrl vss vss vss vdd vss lf

* start every detector cleared
* The latches have no reset pin, so the DC solution can leave one of them set,
* which the bench would read as a slipped cycle.
.ic v(xdut_m100.ref_q)=0 v(xdut_m100.fb_q)=0
.ic v(xdut_m20.ref_q)=0 v(xdut_m20.fb_q)=0
.ic v(xdut_m5.ref_q)=0 v(xdut_m5.fb_q)=0
.ic v(xdut_m1.ref_q)=0 v(xdut_m1.fb_q)=0
.ic v(xdut_z.ref_q)=0 v(xdut_z.fb_q)=0
.ic v(xdut_p1.ref_q)=0 v(xdut_p1.fb_q)=0
.ic v(xdut_p5.ref_q)=0 v(xdut_p5.fb_q)=0
.ic v(xdut_p20.ref_q)=0 v(xdut_p20.fb_q)=0
.ic v(xdut_p100.ref_q)=0 v(xdut_p100.fb_q)=0
.ic v(xdut_duty.ref_q)=0 v(xdut_duty.fb_q)=0
.ic v(xdut_freq.ref_q)=0 v(xdut_freq.fb_q)=0
.ic v(xdut_pump.ref_q)=0 v(xdut_pump.fb_q)=0
.ic v(vctrl)=0.325 v(xlf.nz)=0.325

.options method=trap itl1=1000
.tran 0.5p 16.2n 0 1p

.control
set num_threads=1
echo "tb_pfd: transient, 12 detectors to 16.2 ns"
run
echo "tb_pfd: transient done"

* check that the run reached its end
let tlast = time[length(time) - 1]
let run_complete = tlast gt 16.1e-9
echo "run_complete = $&run_complete"
let vsup = v(vdd)[length(time) - 1]
let failed = 0

* integrate up and dn over two rising and two falling comparisons
foreach c m100 m20 m5 m1 z p1 p5 p20 p100 duty
  let rise_$c = 0
  let fall_$c = 0
  foreach s 4 6 8 10
    let tstart = $s * 1e-9
    let tstop = tstart + 2e-9
    let u = -1
    let d = -1
    meas tran u integ v(up_$c) from=$&tstart to=$&tstop > /dev/null
    meas tran d integ v(dn_$c) from=$&tstart to=$&tstop > /dev/null
    if u lt 0 or d lt 0
      echo "error: integral of case $c from $s ns failed"
      let failed = failed + 1
    end
    if $s eq 4 or $s eq 8
      let rise_$c = rise_$c + (u - d) / vsup / 2
    else
      let fall_$c = fall_$c + (u - d) / vsup / 2
    end
  end
  let net_$c = (rise_$c + fall_$c) / 2
end

* print the transfer
echo "tb_pfd: transfer"
foreach c m100 m20 m5 m1 z p1 p5 p20 p100
  let ps = net_$c * 1e12
  echo "net_{$c}_ps = $&ps"
end
let ps = net_duty * 1e12
echo "net_duty_ps = $&ps"
let ps = rise_duty * 1e12
echo "net_duty_rise_ps = $&ps"
let ps = fall_duty * 1e12
echo "net_duty_fall_ps = $&ps"

* reset pulse and skew at zero error
echo "tb_pfd: reset pulse and skew"
let half = vsup / 2
let overlap_min = 1
let overlap_max = -1
let overlap_sum = 0
let skew = 0
let skew_comp = 0
foreach s 4.5 6.5
  let tstart = $s * 1e-9
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  let ubf = -1
  let ubr = -1
  let dbf = -1
  let dbr = -1
  meas tran ur when v(up_z)=$&half rise=1 from=$&tstart > /dev/null
  meas tran uf when v(up_z)=$&half fall=1 from=$&tstart > /dev/null
  meas tran dr when v(dn_z)=$&half rise=1 from=$&tstart > /dev/null
  meas tran df when v(dn_z)=$&half fall=1 from=$&tstart > /dev/null
  meas tran ubf when v(upb_z)=$&half fall=1 from=$&tstart > /dev/null
  meas tran ubr when v(upb_z)=$&half rise=1 from=$&tstart > /dev/null
  meas tran dbf when v(dnb_z)=$&half fall=1 from=$&tstart > /dev/null
  meas tran dbr when v(dnb_z)=$&half rise=1 from=$&tstart > /dev/null
  if ur lt 0 or uf lt 0 or dr lt 0 or df lt 0 or ubf lt 0 or ubr lt 0 or dbf lt 0 or dbr lt 0
    echo "error: edge search from $s ns failed"
    let failed = failed + 1
  end
  let overlap = (uf + df - abs(uf - df)) / 2 - (ur + dr + abs(ur - dr)) / 2
  let overlap_sum = overlap_sum + overlap / 2
  if overlap lt overlap_min
    let overlap_min = overlap
  end
  if overlap gt overlap_max
    let overlap_max = overlap
  end
  let skew = (skew + abs(ur - dr) + abs(skew - abs(ur - dr))) / 2
  let skew = (skew + abs(uf - df) + abs(skew - abs(uf - df))) / 2
  foreach e ur-ubf uf-ubr dr-dbf df-dbr
    let gap = abs($e)
    let skew_comp = (skew_comp + gap + abs(skew_comp - gap)) / 2
  end
end
let ps = overlap_sum * 1e12
echo "reset_pulse_ps = $&ps"
let ps = overlap_min * 1e12
echo "reset_pulse_min_ps = $&ps"
let ps = overlap_max * 1e12
echo "reset_pulse_max_ps = $&ps"
let ps = skew * 1e12
echo "updn_skew_ps = $&ps"
let ps = skew_comp * 1e12
echo "complement_skew_ps = $&ps"

* reset pulse into the real pump
let pump_sum = 0
foreach s 4.5 6.5
  let tstart = $s * 1e-9
  let ur = -1
  let uf = -1
  let dr = -1
  let df = -1
  meas tran ur when v(up_pump)=$&half rise=1 from=$&tstart > /dev/null
  meas tran uf when v(up_pump)=$&half fall=1 from=$&tstart > /dev/null
  meas tran dr when v(dn_pump)=$&half rise=1 from=$&tstart > /dev/null
  meas tran df when v(dn_pump)=$&half fall=1 from=$&tstart > /dev/null
  if ur lt 0 or uf lt 0 or dr lt 0 or df lt 0
    echo "error: pump case edge search from $s ns failed"
    let failed = failed + 1
  end
  let overlap = (uf + df - abs(uf - df)) / 2 - (ur + dr + abs(ur - dr)) / 2
  let pump_sum = pump_sum + overlap / 2
end
let ps = pump_sum * 1e12
echo "reset_pulse_pump_ps = $&ps"

echo "tb_pfd: gain and dead zone"
* gain from the 100 ps points, then local gain at each offset
let gain = (net_p100 - net_m100) / 200e-12
echo "gain_ps_per_ps = $&gain"
let worst = 0
let deadzone = 1000
let ok = 1
let outer_p = net_p100
let outer_m = net_m100
foreach x 100 20 5 1
  let gp = (net_p$x - net_z) / ($x * 1e-12) / gain
  let gm = (net_z - net_m$x) / ($x * 1e-12) / gain
  let dev = (abs(gp - 1) + abs(gm - 1) + abs(abs(gp - 1) - abs(gm - 1))) / 2
  let worst = (worst + dev + abs(worst - dev)) / 2
  if dev gt 0.25 or net_p$x gt outer_p or net_m$x lt outer_m or net_p$x le net_z or net_m$x ge net_z
    let ok = 0
  end
  if ok eq 1
    let deadzone = $x
  end
  let outer_p = net_p$x
  let outer_m = net_m$x
end
let pct = worst * 100
echo "gain_linearity_pct = $&pct"
echo "deadzone_ps = $&deadzone"

echo "tb_pfd: frequency detection"
* frequency error, fb at 240 MHz starting 1.7 ns late
let u = -1
let d = -1
let ua = -1
let da = -1
meas tran u integ v(up_freq) from=4n to=16n > /dev/null
meas tran d integ v(dn_freq) from=4n to=16n > /dev/null
meas tran ua integ v(up_freq) from=12n to=16n > /dev/null
meas tran da integ v(dn_freq) from=12n to=16n > /dev/null
if u lt 0 or d lt 0 or ua lt 0 or da lt 0
  echo "error: frequency case integrals failed"
  let failed = failed + 1
end
let up_pct = u / vsup / 12e-9 * 100
let dn_pct = d / vsup / 12e-9 * 100
echo "freq_up_pct = $&up_pct"
echo "freq_dn_pct = $&dn_pct"
let freq_detect_ok = u gt 4 * d and ua gt 2 * da
echo "freq_detect_ok = $&freq_detect_ok"

* supply current and reference input load
let i_avg = -1
let q_ref = -1
meas tran i_avg avg i(vddz) from=4n to=12n > /dev/null
meas tran q_ref integ i(vrefz) from=4.9n to=5.4n > /dev/null
let ua = -i_avg * 1e6
echo "supply_ua = $&ua"
let mw = -i_avg * vsup * 1e3
echo "power_mw = $&mw"
let ff = -q_ref / vsup * 1e15
echo "ref_cin_ff = $&ff"
echo "measure_failures = $&failed"
.endc

.end
