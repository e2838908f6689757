SAHEL duty-cycle corrector testbench

* Load every case with a stand-in for the phase detector input, an inverter
* of 4+4 fins and 0.5 fF, heavier than the detector's own 2+2-fin first stage.
* The real detector is left out because the operating point then fails at ss.
.subckt pfd_standin in vdd vss
Nldn out in vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nldp out in vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Cld out vss 0.5f
.ends pfd_standin

* one corrector with its own supply, source and load
.subckt dcc_case ref vint vdd_dcc en vdd params: duty=0.5
Vsup vdd_dcc vdd 0
Vsrc src 0 PULSE(0 {vdd} 1n 20p 20p {duty*4n-20p} 4n)
Rsrc src ref_in 200
Xdut ref_in en ref vint vdd_dcc 0 dcc
Xload ref vdd 0 pfd_standin
.ends dcc_case

Vdd vdd 0 {vdd}

* enable, rising at 20 ns
Ven en_src 0 PWL(0 0 20n 0 20.02n {vdd})
Ren en_src en 200

X45 ref45 vint45 vs45 en vdd dcc_case duty=0.45
X50 ref50 vint50 vs50 en vdd dcc_case duty=0.50
X55 ref55 vint55 vs55 en vdd dcc_case duty=0.55
X42 ref42 vint42 vs42 en vdd dcc_case duty=0.42
X58 ref58 vint58 vs58 en vdd dcc_case duty=0.58

* Edge noise corrector, its ramp node held at the first inverter's threshold.
* Vhold carries the ramp current, and Hnoise turns its noise into a voltage.
Vnoise_in noise_in 0 dc 0 ac 1
Vnoise_vint noise_vint 0 {0.56*vdd}
Xnoise noise_in vdd noise_ref noise_vint vdd 0 dcc
Vhold xnoise.a1 0 {vdd/2}
Hnoise noise_out 0 Vhold 1

* Loosen vntol to 10 uV because the operating point at ff and -20 C fails
* to converge at the default 1 uV with five correctors in the deck.
* Use the sparse solver because .noise reads wrong under KLU.
.options method=trap vntol=1e-5 sparse

.control
set num_threads=1
tran 2p 600n 0 2p

let tstop = 600n
let period = 4n
let ten = 20n
let vh = v(vdd)[0]/2
let vlo = v(vdd)[0]*0.2
let vhi = v(vdd)[0]*0.8
let failed = 0

* check the run end
let tlast = time[length(time)-1]
if tlast < tstop*0.999
  echo "error: run stopped at $&tlast s"
  let failed = 1
end

* output duty over the last ten periods
let t0 = tstop - 10*period - 0.5n
let errmax = 0
foreach case 45 50 55 42 58
  let high = 0
  let k = 1
  while k <= 10
    let a = -1
    let b = -1
    meas tran a when v(ref$case)=$&vh rise=$&k td=$&t0
    meas tran b when v(ref$case)=$&vh fall=1 td=$&a
    if a < 0 | b < 0
      let failed = 1
    end
    let high = high + b - a
    let k = k + 1
  end
  let duty = 100*high/(10*period)
  echo "duty_out_{$case}_pct = $&duty"
  let err = abs(duty - 50)
  if err > errmax
    let errmax = err
  end
  let vfinal = 1000*v(vint$case)[length(time)-1]
  echo "vint_{$case}_mv = $&vfinal"
end
echo "duty_err_max_pct = $&errmax"

* settling of the 45% case, period by period
let lastbad = 0
let k = 5
let nper = floor(tstop/period) - 1
while k < nper
  let a = -1
  let b = -1
  let tk = 0.5n + k*period
  meas tran a when v(ref45)=$&vh rise=1 td=$&tk
  meas tran b when v(ref45)=$&vh fall=1 td=$&a
  if a < 0 | b < 0
    let failed = 1
  end
  let dk = 100*(b - a)/period
  if abs(dk - 50) > 0.5
    let lastbad = k
  end
  let k = k + 1
end
let settle = 1e9*((lastbad + 1)*period + 1n - ten)
if lastbad >= nper - 1
  echo "error: 45% case never settled"
  let failed = 1
end
echo "settle_ns = $&settle"

* rising-edge delay and edges in the last period
let tk = tstop - period - 0.5n
foreach case 50 45
  let a = -1
  let b = -1
  meas tran a when v(x{$case}.ref_in)=$&vh rise=1 td=$&tk
  meas tran b when v(ref$case)=$&vh rise=1 td=$&tk
  if a < 0 | b < 0
    let failed = 1
  end
  let delay = 1e12*(b - a)
  if $case = 50
    echo "delay_ps = $&delay"
  else
    echo "delay_{$case}_ps = $&delay"
  end
end
let tr = -1
let tf = -1
meas tran tr trig v(ref45) val=$&vlo rise=1 td=$&tk targ v(ref45) val=$&vhi rise=1 td=$&tk
meas tran tf trig v(ref45) val=$&vhi fall=1 td=$&tk targ v(ref45) val=$&vlo fall=1 td=$&tk
if tr < 0 | tf < 0
  let failed = 1
end
let rise = 1e12*tr
let fall = 1e12*tf
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"

* supply current of the corrector, 45% case
let t0 = tstop - 10*period
let iavg = 0
meas tran iavg avg i(v.x45.vsup) from=$&t0 to=$&tstop
let ivdd = -1e6*iavg
echo "ivdd_ua = $&ivdd"

* ramp time and settled vint of the 45% and 55% cases
let tk = tstop - period - 0.5n
let t0 = tstop - 10*period
let ramps = vector(4)
let vints = vector(2)
let n = 0
foreach case 45 55
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  meas tran a when v(x{$case}.ref_in)=$&vh rise=1 td=$&tk
  meas tran b when v(x{$case}.xdut.a1)=$&vh fall=1 td=$&a
  meas tran c when v(x{$case}.ref_in)=$&vh fall=1 td=$&tk
  meas tran d when v(x{$case}.xdut.a1)=$&vh rise=1 td=$&c
  let vmean = -1
  meas tran vmean avg v(vint$case) from=$&t0 to=$&tstop
  let ramps[2*n] = b - a
  let ramps[2*n+1] = d - c
  let vints[n] = vmean
  if a < 0 | b < 0 | c < 0 | d < 0 | vmean < 0
    echo "error: no ramp times for the $case% case"
    let ramps[2*n] = -1
    let ramps[2*n+1] = -1
    let failed = 1
  else
    let rise = 1e12*(b - a)
    let fall = 1e12*(d - c)
    echo "ramp_rise_{$case}_ps = $&rise"
    echo "ramp_fall_{$case}_ps = $&fall"
  end
  let n = n + 1
end

* Estimate the timing noise of each corrected edge from .noise of the
* corrector with vint at its settled mean and the ramp node held at vdd/2.
* The ramp charge noise is the current noise through Vhold weighted by
* the ramp window, |sin(pi f T)/(pi f)|^2 from 100 kHz, the low end of
* the jitter band. Dividing by the held current gives seconds. The ASAP7
* cards carry no noise parameters, so BSIM-CMG defaults set the flicker
* noise and the figures are estimates.
let level = vector(2)
let level[0] = v(vdd)[0]
let level[1] = 0
let n = 0
foreach case 45 55
  foreach edge rise fall
    let k = floor(n/2)
    let value = level[n - 2*k]
    set level = $&value
    let value = vints[k]
    set vmean = $&value
    let value = ramps[n]
    set ramp = $&value
    alter vnoise_in dc = $level
    alter vnoise_vint dc = $vmean
    unset ihold sigma
    op
    let ihold = i(vhold)
    set ihold = $&ihold
    noise v(noise_out) vnoise_in dec 100 100k 100G
    setplot previous
    let window = (sin(pi*frequency*$ramp)/(pi*frequency))^2
    let charge = integ(onoise_spectrum^2*window)
    let sigma = 1e12*sqrt(charge[length(charge)-1])/abs($ihold)
    set sigma = $&sigma
    setplot tran1

    * check the ramp, the held current's direction and the result
    let bad = 1
    if $?sigma
      let sign = $ihold
      if $edge = fall
        let sign = -sign
      end
      let bad = 0
      if $ramp <= 0 | sign > -1e-6 | $sigma <= 0 | $sigma > 100
        let bad = 1
      end
    end
    if bad > 0
      echo "error: no edge noise for the $edge edge of the $case% case"
      let failed = 1
    else
      echo "edge_noise_{$edge}_{$case}_ps = $sigma"
      let current = 1e6*abs($ihold)
      echo "ramp_current_{$edge}_{$case}_ua = $&current"
    end
    let n = n + 1
  end
end

if failed > 0
  echo "error: a measurement failed"
  echo "run_ok = 0"
else
  echo "run_ok = 1"
end
.endc

.end
