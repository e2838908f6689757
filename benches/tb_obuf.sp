Output buffer testbench

.param fclk=3.0e9 duty=0.5 vring=0.55 tedge=15p dvdd=0 vripple=0
.param per={1/fclk}

* Supplies
Vdd vdd 0 SIN({vdd+dvdd} {vripple} 100e6 8n)
Vddd vddd 0 {vdd+dvdd}
Vmid vmid 0 {vdd/2}
Vhalf half 0 {vring/2}

* Ring-node drive, mid-edge at every whole period
Vsrc src 0 PWL(0 {vring/2} {tedge/2} {vring} {duty*per-tedge/2} {vring} {duty*per+tedge/2} 0 {per-tedge/2} 0 {per} {vring/2}) r=0
Rsrc src in 500
Vsrcd srcd 0 PWL(0 {vring/2} {tedge/2} {vring} {duty*per-tedge/2} {vring} {duty*per+tedge/2} 0 {per-tedge/2} 0 {per} {vring/2}) r=0
Rsrcd srcd ind 500

* Buffer and dummy
Xdut in out vdd 0 obuf
Xdum ind vddd 0 obuf_dummy

* Sampler load, route scaled as a wire
Nsmp_x vmid out vmid 0 nmos_lvt l=20n nfin=32
Csmp_x out 0 {5f*wire_scale}

.options method=trap
.control
set num_threads=1
set tmeas = 10n

* Run at 3.0 GHz with a 50% input
echo "run 3.0 GHz, 50% input"
tran 0.5p 12n 0 1p
if time[length(time)-1] < 11.99n
  echo "tran stopped early"
  quit 1
end
let vh = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
let vin = v(half)[0]

* Measure duty, edges and delay after the bias has settled
meas tran tr when v(out)=$&vh rise=1 td=$tmeas
meas tran tf when v(out)=$&vh fall=1 td=$&tr
meas tran tr2 when v(out)=$&vh rise=1 td=$&tf
let duty_out_pct = 100*(tf-tr)/(tr2-tr)
let tw = tr-50p
meas tran rise_s trig v(out) val=$&vlo rise=1 td=$&tw targ v(out) val=$&vhi rise=1 td=$&tw
let tw = tf-50p
meas tran fall_s trig v(out) val=$&vhi fall=1 td=$&tw targ v(out) val=$&vlo fall=1 td=$&tw
let tw = tr-250p
meas tran dly_r trig v(in) val=$&vin fall=1 td=$&tw targ v(out) val=$&vh rise=1 td=$&tw
let tw = tf-250p
meas tran dly_f trig v(in) val=$&vin rise=1 td=$&tw targ v(out) val=$&vh fall=1 td=$&tw

* Average supply current over six whole periods
meas tran ivdd avg i(vdd) from=10n to=12n
meas tran ivddd avg i(vddd) from=10n to=12n

* Take input charge from mid-low to mid-high and back
let per = 1/3e9
let ta = 11n - per/4
let tb = 11n + per/4
let tc = 11n + 3*per/4
meas tran qr integ i(vsrc) from=$&ta to=$&tb
meas tran qf integ i(vsrc) from=$&tb to=$&tc
meas tran qrd integ i(vsrcd) from=$&ta to=$&tb
meas tran qfd integ i(vsrcd) from=$&tb to=$&tc

let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let delay_ps = 0.5e12*(dly_r+dly_f)
let ivdd_ua = -1e6*ivdd
let ivdd_dummy_ua = -1e6*ivddd
let cin_ff = 1e15*(qf-qr)/(4*vin)
let cin_dummy_ff = 1e15*(qfd-qrd)/(4*vin)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_out_pct = $&duty_out_pct"
echo "delay_ps = $&delay_ps"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_dummy_ua = $&ivdd_dummy_ua"
echo "cin_ff = $&cin_ff"
echo "cin_dummy_ff = $&cin_dummy_ff"

* Sweep frequency and input duty
alterparam fclk=2.4e9
reset
echo "run 2.4 GHz"
tran 0.5p 12n 0 1p
if time[length(time)-1] < 11.99n
  echo "tran stopped early"
  quit 1
end
let vh = 0.5*v(vdd)[0]
meas tran tr when v(out)=$&vh rise=1 td=$tmeas
meas tran tf when v(out)=$&vh fall=1 td=$&tr
meas tran tr2 when v(out)=$&vh rise=1 td=$&tf
let duty_run = 100*(tf-tr)/(tr2-tr)
echo "duty_out_2g4_pct = $&duty_run"

alterparam fclk=3.6e9
reset
echo "run 3.6 GHz"
tran 0.5p 12n 0 1p
if time[length(time)-1] < 11.99n
  echo "tran stopped early"
  quit 1
end
let vh = 0.5*v(vdd)[0]
meas tran tr when v(out)=$&vh rise=1 td=$tmeas
meas tran tf when v(out)=$&vh fall=1 td=$&tr
meas tran tr2 when v(out)=$&vh rise=1 td=$&tf
let duty_run = 100*(tf-tr)/(tr2-tr)
echo "duty_out_3g6_pct = $&duty_run"

alterparam fclk=3.0e9
alterparam duty=0.48
reset
echo "run 48% input"
tran 0.5p 12n 0 1p
if time[length(time)-1] < 11.99n
  echo "tran stopped early"
  quit 1
end
let vh = 0.5*v(vdd)[0]
meas tran tr when v(out)=$&vh rise=1 td=$tmeas
meas tran tf when v(out)=$&vh fall=1 td=$&tr
meas tran tr2 when v(out)=$&vh rise=1 td=$&tf
let duty_run = 100*(tf-tr)/(tr2-tr)
echo "duty_out_in48_pct = $&duty_run"

alterparam duty=0.52
reset
echo "run 52% input"
tran 0.5p 12n 0 1p
if time[length(time)-1] < 11.99n
  echo "tran stopped early"
  quit 1
end
let vh = 0.5*v(vdd)[0]
meas tran tr when v(out)=$&vh rise=1 td=$tmeas
meas tran tf when v(out)=$&vh fall=1 td=$&tr
meas tran tr2 when v(out)=$&vh rise=1 td=$&tf
let duty_run = 100*(tf-tr)/(tr2-tr)
echo "duty_out_in52_pct = $&duty_run"
alterparam duty=0.5

* Step the supply by 5 mV each way
foreach step -5m 5m
  alterparam dvdd=$step
  reset
  echo "run supply step $step"
  tran 0.5p 12n 0 1p
  if time[length(time)-1] < 11.99n
    echo "tran stopped early"
    quit 1
  end
  let vh = 0.5*v(vdd)[0]
  let vin = v(half)[0]
  meas tran tr when v(out)=$&vh rise=1 td=$tmeas
  meas tran tf when v(out)=$&vh fall=1 td=$&tr
  let tw = tr-250p
  meas tran dly_r trig v(in) val=$&vin fall=1 td=$&tw targ v(out) val=$&vh rise=1 td=$&tw
  let tw = tf-250p
  meas tran dly_f trig v(in) val=$&vin rise=1 td=$&tw targ v(out) val=$&vh fall=1 td=$&tw
  let delay_step = 0.5e12*(dly_r+dly_f)
  if $step eq 5m
    set delay_hi = "$&delay_step"
  else
    set delay_lo = "$&delay_step"
  end
end
let supply_sens_ps_per_mv = abs($delay_hi - $delay_lo)/10
echo "supply_sens_ps_per_mv = $&supply_sens_ps_per_mv"

* Ripple the supply, 5 mV at 100 MHz from 8 ns
alterparam dvdd=0
alterparam vripple=5m
reset
echo "run supply ripple"
tran 0.5p 18.5n 0 1p
if time[length(time)-1] < 18.49n
  echo "tran stopped early"
  quit 1
end
let vh = 0.5*v(vdd)[0]
let per = 1/3e9

* Track each output edge against its input edge over one ripple period
let fmin = 1
let fmax = -1
let rmin = 1
let rmax = -1
let missed = 0
let k = 24
while k < 54
  let tdk = k*per
  let te = 0
  meas tran te when v(out)=$&vh fall=1 td=$&tdk
  let dk = te - tdk
  if dk <= 0
    let missed = missed + 1
  end
  if dk > fmax
    let fmax = dk
  end
  if dk < fmin
    let fmin = dk
  end
  let tdk = (k+0.5)*per
  let te = 0
  meas tran te when v(out)=$&vh rise=1 td=$&tdk
  let dk = te - tdk
  if dk <= 0
    let missed = missed + 1
  end
  if dk > rmax
    let rmax = dk
  end
  if dk < rmin
    let rmin = dk
  end
  let k = k + 1
end
let supply_jitter_pp_ps = 1e12*(fmax-fmin)
if rmax-rmin > fmax-fmin
  let supply_jitter_pp_ps = 1e12*(rmax-rmin)
end
if missed > 0
  echo "ripple run missed an edge"
  quit 1
end
echo "supply_jitter_pp_ps = $&supply_jitter_pp_ps"
rusage
.endc
.end
