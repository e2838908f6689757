Output buffer testbench

.param fclk=3.0e9 duty=0.5 vring=0.45 tring=35p tfast=20p fast=0 dvdd=0 vripple=0
.param per={1/fclk} ramp={(fast ? tfast : tring)/0.6}

* Supplies
Vdd vdd 0 SIN({vdd+dvdd} {vripple} 100e6 8n)
Vddb vddb 0 {vdd+dvdd}
Vddd vddd 0 {vdd+dvdd}
Vmid vmid 0 {vdd/2}
Vhalf half 0 {vring/2}

* Ring-node drive, mid-edge at every whole period
* Each ramp is the 20 to 80% edge over 0.6, so tring (or tfast) is that edge of the ring node.
Vsrc src 0 PWL(0 {vring/2} {ramp/2} {vring} {duty*per-ramp/2} {vring} {duty*per+ramp/2} 0 {per-ramp/2} 0 {per} {vring/2}) r=0
Rsrc src in 500
Vsrcb srcb 0 PWL(0 {vring/2} {ramp/2} {vring} {duty*per-ramp/2} {vring} {duty*per+ramp/2} 0 {per-ramp/2} 0 {per} {vring/2}) r=0
Rsrcb srcb inb 500
Vsrcd srcd 0 PWL(0 {vring/2} {ramp/2} {vring} {duty*per-ramp/2} {vring} {duty*per+ramp/2} 0 {per-ramp/2} 0 {per} {vring/2}) r=0
Rsrcd srcd ind 500

* Buffers and dummy
Xdut in out vdd 0 obuf
Xbig inb outb vddb 0 obuf
Xdum ind vddd 0 obuf_dummy

* Samplers, nominal and 5% heavier
Nsmp vmid out vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge} $ two 200-fin switches of a differential sub-ADC
Csmp out 0 {20f*wire_scale}                                $ 100 um of route at 0.2 fF/um
Nsmpb vmid outb vmid 0 nmos_lvt l=20n nfin=420 asej={420*fin_area} adej={420*fin_area} psej={420*fin_edge+end_edge} pdej={420*fin_edge+end_edge} $ 5% more
Csmpb outb 0 {21f*wire_scale}                              $ 5% more

* Known answers for the measurements
* These parts are no part of the design. Their duty, edges, delays, power and
* capacitance are exact, and the run stops if the measurements misread them.
* kout rises 12 ps after the input falls and falls 8 ps after it rises, with
* 15 ps and 10 ps ramps. kbig1 is 1 ps later rising and 2 ps later falling,
* kbig2 3 ps and 1 ps.
Vkout kout 0 PWL(0 {vdd} 3p {vdd} 13p 0 {duty*per+4.5p} 0 {duty*per+19.5p} {vdd} {per} {vdd}) r=0
Vkbig1 kbig1 0 PWL(0 {vdd} 5p {vdd} 15p 0 {duty*per+5.5p} 0 {duty*per+20.5p} {vdd} {per} {vdd}) r=0
Vkbig2 kbig2 0 PWL(0 {vdd} 4p {vdd} 14p 0 {duty*per+7.5p} 0 {duty*per+22.5p} {vdd} {per} {vdd}) r=0
Vkp vkp 0 {vdd+dvdd}
Rkp vkp 0 7k
Vsrck srck 0 PWL(0 {vring/2} {ramp/2} {vring} {duty*per-ramp/2} {vring} {duty*per+ramp/2} 0 {per-ramp/2} 0 {per} {vring/2}) r=0
Rsrck srck kin 500
Ck kin 0 1f

.options method=trap abstol=1e-10
.control
set num_threads=1
set outputs = ( out outb kout kbig1 kbig2 )
set inputs = ( in inb src src src )

* Run at 3.0 GHz with a 50% input
echo "run 3.0 GHz, 50% input"
tran 0.5p 12n 0 1p
let tend = time[length(time)-1]
if tend < 11.99n
  echo "error: tran stopped at $&tend s"
  quit 1
end
let per = 1/3e9
let vh = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
let vin = v(half)[0]

* Measure duty, edges and delay of each output after the bias has settled
let index = 1
foreach node $outputs
  set input = $inputs[$&index]
  let index = index + 1
  let tr = -1
  let tf = -1
  let tr2 = -1
  let rise = -1
  let fall = -1
  let dly_r = -1
  let dly_f = -1
  meas tran tr when v($node)=$&vh rise=1 td=10n
  meas tran tf when v($node)=$&vh fall=1 td=$&tr
  meas tran tr2 when v($node)=$&vh rise=1 td=$&tf
  let tw = tr-50p
  meas tran rise trig v($node) val=$&vlo rise=1 td=$&tw targ v($node) val=$&vhi rise=1 td=$&tw
  let tw = tf-50p
  meas tran fall trig v($node) val=$&vhi fall=1 td=$&tw targ v($node) val=$&vlo fall=1 td=$&tw
  let tw = tr-250p
  meas tran dly_r trig v($input) val=$&vin fall=1 td=$&tw targ v($node) val=$&vh rise=1 td=$&tw
  let tw = tf-250p
  meas tran dly_f trig v($input) val=$&vin rise=1 td=$&tw targ v($node) val=$&vh fall=1 td=$&tw
  let {$node}_failed = 1
  if tr > 0 & tf > 0 & tr2 > 0 & rise > 0 & fall > 0 & dly_r > 0 & dly_f > 0
    let {$node}_failed = 0
    let {$node}_tr = tr
    let {$node}_tf = tf
    let {$node}_duty = 100*(tf-tr)/(tr2-tr)
    let {$node}_rise = 1e12*rise
    let {$node}_fall = 1e12*fall
    let {$node}_delay = 0.5e12*(dly_r+dly_f)
  end
end
if out_failed > 0 | outb_failed > 0 | kout_failed > 0 | kbig1_failed > 0 | kbig2_failed > 0
  echo "error: an output edge was not found"
  quit 1
end

* Take the delay change of each heavier load against its lighter twin
* Measure the gap directly, because a time near 10 ns keeps only 0.01 ps.
set lights = ( out kout kout )
set heavies = ( outb kbig1 kbig2 )
let index = 1
foreach heavy $heavies
  set light = $lights[$&index]
  let index = index + 1
  let shift_r = 1
  let shift_f = 1
  let tw = {$light}_tr - per/4
  meas tran shift_r trig v($light) val=$&vh rise=1 td=$&tw targ v($heavy) val=$&vh rise=1 td=$&tw
  let tw = {$light}_tf - per/4
  meas tran shift_f trig v($light) val=$&vh fall=1 td=$&tw targ v($heavy) val=$&vh fall=1 td=$&tw
  if shift_r > 0.1n | shift_r < -0.1n | shift_f > 0.1n | shift_f < -0.1n
    echo "error: an edge of $heavy was not found near its edge of $light"
    quit 1
  end
  let shift_r = 1e12*shift_r
  let shift_f = 1e12*shift_f
  let shift = abs(shift_r)
  if abs(shift_f) > shift
    let shift = abs(shift_f)
  end
  let {$heavy}_shift_r = shift_r
  let {$heavy}_shift_f = shift_f
  let {$heavy}_shift = shift
end

* Average supply current over six whole periods
set supplies = ( vdd vddb vddd vkp )
foreach supply $supplies
  let iavg = 1
  meas tran iavg avg i($supply) from=10n to=12n
  if iavg >= 0
    echo "error: no supply current read from $supply"
    quit 1
  end
  let {$supply}_ua = -1e6*iavg
  let {$supply}_uw = {$supply}_ua*v($supply)[0]
end

* Take input charge from mid-low to mid-high and back
let ta = 11n - per/4
let tb = 11n + per/4
let tc = 11n + 3*per/4
set sources = ( vsrc vsrcd vsrck )
foreach source $sources
  let qr = 0
  let qf = 0
  meas tran qr integ i($source) from=$&ta to=$&tb
  meas tran qf integ i($source) from=$&tb to=$&tc
  if qr >= 0 | qf <= 0
    echo "error: no input charge read from $source"
    quit 1
  end
  let {$source}_cin = 1e15*(qf-qr)/(4*vin)
end

* Check the known answers
echo "known kout: duty $&kout_duty % rise $&kout_rise ps fall $&kout_fall ps delay $&kout_delay ps"
echo "known kbig1: $&kbig1_shift_r ps rising, $&kbig1_shift_f ps falling, worst $&kbig1_shift ps"
echo "known kbig2: $&kbig2_shift_r ps rising, $&kbig2_shift_f ps falling, worst $&kbig2_shift ps"
let power_expected = v(vkp)[0]*v(vkp)[0]/7k
echo "known power: $&vkp_uw uW, 1e6 times v(vkp)^2/7k, input load $&vsrck_cin fF of 1 fF"

* Count the passes, so that a line that fails to evaluate leaves the count short
let passed = 0
let passed = passed + (abs(kout_duty-48.8) lt 0.02)
let passed = passed + (abs(kout_rise-9) lt 0.05)
let passed = passed + (abs(kout_fall-6) lt 0.05)
let passed = passed + (abs(kout_delay-10) lt 0.05)
let passed = passed + (abs(kbig1_shift_r-1) lt 0.02)
let passed = passed + (abs(kbig1_shift_f-2) lt 0.02)
let passed = passed + (abs(kbig1_shift-2) lt 0.02)
let passed = passed + (abs(kbig2_shift_r-3) lt 0.02)
let passed = passed + (abs(kbig2_shift_f-1) lt 0.02)
let passed = passed + (abs(kbig2_shift-3) lt 0.02)
let passed = passed + (abs(vkp_uw/(1e6*power_expected)-1) lt 1e-3)
let passed = passed + (abs(vsrck_cin-1) lt 0.005)
if passed < 12
  echo "error: a measurement misread its known answer"
  quit 1
end

* Report the 3.0 GHz figures
let rise_ps = out_rise
let fall_ps = out_fall
let duty_out_pct = out_duty
let delay_ps = out_delay
let load5_rise_ps = outb_shift_r
let load5_fall_ps = outb_shift_f
let load5_deg = 360*3e9*1e-12*outb_shift
let ivdd_ua = vdd_ua
let ivdd_dummy_ua = vddd_ua
let power_buffer_uw = vdd_uw
let power_dummy_uw = vddd_uw
let power_total_mw = 4e-3*(vdd_uw + vddd_uw)
let cin_ff = vsrc_cin
let cin_dummy_ff = vsrcd_cin
let cin_mismatch_pct = 100*(vsrcd_cin - vsrc_cin)/vsrc_cin
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_out_pct = $&duty_out_pct"
echo "delay_ps = $&delay_ps"
echo "load5_rise_ps = $&load5_rise_ps"
echo "load5_fall_ps = $&load5_fall_ps"
echo "load5_deg = $&load5_deg"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_dummy_ua = $&ivdd_dummy_ua"
echo "power_buffer_uw = $&power_buffer_uw"
echo "power_dummy_uw = $&power_dummy_uw"
echo "power_total_mw = $&power_total_mw"
echo "cin_ff = $&cin_ff"
echo "cin_dummy_ff = $&cin_dummy_ff"
echo "cin_mismatch_pct = $&cin_mismatch_pct"

* Sweep frequency, input duty and ring edge
set points = ( "2g4" "3g6" "in48" "in52" "edge20" )
set frequencies = ( 2.4e9 3.6e9 3.0e9 3.0e9 3.0e9 )
set duties = ( 0.5 0.5 0.48 0.52 0.5 )
set fasts = ( 0 0 0 0 1 )
foreach point 1 2 3 4 5
  alterparam fclk = $frequencies[$point]
  alterparam duty = $duties[$point]
  alterparam fast = $fasts[$point]
  reset
  echo "run $points[$point]"
  tran 0.5p 12n 0 1p
  let tend = time[length(time)-1]
  if tend < 11.99n
    echo "error: tran stopped at $&tend s"
    quit 1
  end
  let vh = 0.5*v(vdd)[0]
  let tr = -1
  let tf = -1
  let tr2 = -1
  meas tran tr when v(out)=$&vh rise=1 td=10n
  meas tran tf when v(out)=$&vh fall=1 td=$&tr
  meas tran tr2 when v(out)=$&vh rise=1 td=$&tf
  if tr < 0 | tf < 0 | tr2 < 0
    echo "error: an edge of out was not found"
    quit 1
  end
  let duty_run = 100*(tf-tr)/(tr2-tr)
  echo "duty_out_{$points[$point]}_pct = $&duty_run"
end
alterparam fclk = 3.0e9
alterparam duty = 0.5
alterparam fast = 0

* Step the supply by 5 mV each way
foreach step -5m 5m
  alterparam dvdd = $step
  reset
  echo "run supply step $step"
  tran 0.5p 12n 0 1p
  let tend = time[length(time)-1]
  if tend < 11.99n
    echo "error: tran stopped at $&tend s"
    quit 1
  end
  let vh = 0.5*v(vdd)[0]
  let vin = v(half)[0]
  let tr = -1
  let tf = -1
  let dly_r = -1
  let dly_f = -1
  meas tran tr when v(out)=$&vh rise=1 td=10n
  meas tran tf when v(out)=$&vh fall=1 td=$&tr
  let tw = tr-250p
  meas tran dly_r trig v(in) val=$&vin fall=1 td=$&tw targ v(out) val=$&vh rise=1 td=$&tw
  let tw = tf-250p
  meas tran dly_f trig v(in) val=$&vin rise=1 td=$&tw targ v(out) val=$&vh fall=1 td=$&tw
  if tr < 0 | tf < 0 | dly_r < 0 | dly_f < 0
    echo "error: a delay at supply step $step was not found"
    quit 1
  end
  let delay_step = 0.5e12*(dly_r+dly_f)
  if $step < 0
    set delay_lo = "$&delay_step"
  else
    set delay_hi = "$&delay_step"
  end
end
let supply_sens_ps_per_mv = abs($delay_hi - $delay_lo)/10
echo "supply_sens_ps_per_mv = $&supply_sens_ps_per_mv"

* Ripple the supply, 5 mV at 100 MHz from 8 ns
alterparam dvdd = 0
alterparam vripple = 5m
reset
echo "run supply ripple"
tran 0.5p 18.5n 0 1p
let tend = time[length(time)-1]
if tend < 18.49n
  echo "error: tran stopped at $&tend s"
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
if missed > 0
  echo "error: the ripple run missed an edge"
  quit 1
end
let supply_jitter_pp_ps = 1e12*(fmax-fmin)
if rmax-rmin > fmax-fmin
  let supply_jitter_pp_ps = 1e12*(rmax-rmin)
end
echo "supply_jitter_pp_ps = $&supply_jitter_pp_ps"
rusage
.endc
.end
