Ring oscillator band sweep, quadrature spacing and start-up

.param b0=0 b1=0 b2=0 vc=0.325 vr0=0.55 tramp=1p trel=100p rston=1
.param i0=0.55 i1=0.55 i2=0.55 i3=0.55 i4=0 i5=0 i6=0 i7=0

* Feed vreg through the regulator's decoupling
Vvdd vdd 0 {vdd}
Vreg vreg_src 0 pwl(0 {vr0} {tramp} 0.55)
Rreg vreg_src vreg 0.5
Creg vreg 0 100p

* Drive vctrl through the filter impedance
Vctl vctrl_src 0 {vc}
Rctl vctrl_src vctrl 1k

* Drive band code and reset at VDD level
Vb0 band0_src 0 {b0*vdd}
Rb0 band0_src band0 200
Vb1 band1_src 0 {b1*vdd}
Rb1 band1_src band1 200
Vb2 band2_src 0 {b2*vdd}
Rb2 band2_src band2 200
Vrst rst_src 0 pwl(0 {rston*vdd} {trel} {rston*vdd} {trel+20p} 0)
Rrst rst_src rst 200

Xdut vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring

* Load every node with an output buffer and a divider buffer input
* These are inverter stand-ins of two fins each side on vdd, in place of obuf and divbuf.
Nlon0 lo0 n0 0 0 nmos_lvt l=20n nfin=2
Nlop0 lo0 n0 vdd vdd pmos_lvt l=20n nfin=2
Clo0 lo0 0 0.5f
Cw_lo0 lo0 0 {0.15f*wire_scale}
Nldn0 ld0 n0 0 0 nmos_lvt l=20n nfin=2
Nldp0 ld0 n0 vdd vdd pmos_lvt l=20n nfin=2
Cld0 ld0 0 0.5f
Cw_ld0 ld0 0 {0.15f*wire_scale}
Nlon1 lo1 n1 0 0 nmos_lvt l=20n nfin=2
Nlop1 lo1 n1 vdd vdd pmos_lvt l=20n nfin=2
Clo1 lo1 0 0.5f
Cw_lo1 lo1 0 {0.15f*wire_scale}
Nldn1 ld1 n1 0 0 nmos_lvt l=20n nfin=2
Nldp1 ld1 n1 vdd vdd pmos_lvt l=20n nfin=2
Cld1 ld1 0 0.5f
Cw_ld1 ld1 0 {0.15f*wire_scale}
Nlon2 lo2 n2 0 0 nmos_lvt l=20n nfin=2
Nlop2 lo2 n2 vdd vdd pmos_lvt l=20n nfin=2
Clo2 lo2 0 0.5f
Cw_lo2 lo2 0 {0.15f*wire_scale}
Nldn2 ld2 n2 0 0 nmos_lvt l=20n nfin=2
Nldp2 ld2 n2 vdd vdd pmos_lvt l=20n nfin=2
Cld2 ld2 0 0.5f
Cw_ld2 ld2 0 {0.15f*wire_scale}
Nlon3 lo3 n3 0 0 nmos_lvt l=20n nfin=2
Nlop3 lo3 n3 vdd vdd pmos_lvt l=20n nfin=2
Clo3 lo3 0 0.5f
Cw_lo3 lo3 0 {0.15f*wire_scale}
Nldn3 ld3 n3 0 0 nmos_lvt l=20n nfin=2
Nldp3 ld3 n3 vdd vdd pmos_lvt l=20n nfin=2
Cld3 ld3 0 0.5f
Cw_ld3 ld3 0 {0.15f*wire_scale}
Nlon4 lo4 n4 0 0 nmos_lvt l=20n nfin=2
Nlop4 lo4 n4 vdd vdd pmos_lvt l=20n nfin=2
Clo4 lo4 0 0.5f
Cw_lo4 lo4 0 {0.15f*wire_scale}
Nldn4 ld4 n4 0 0 nmos_lvt l=20n nfin=2
Nldp4 ld4 n4 vdd vdd pmos_lvt l=20n nfin=2
Cld4 ld4 0 0.5f
Cw_ld4 ld4 0 {0.15f*wire_scale}
Nlon5 lo5 n5 0 0 nmos_lvt l=20n nfin=2
Nlop5 lo5 n5 vdd vdd pmos_lvt l=20n nfin=2
Clo5 lo5 0 0.5f
Cw_lo5 lo5 0 {0.15f*wire_scale}
Nldn5 ld5 n5 0 0 nmos_lvt l=20n nfin=2
Nldp5 ld5 n5 vdd vdd pmos_lvt l=20n nfin=2
Cld5 ld5 0 0.5f
Cw_ld5 ld5 0 {0.15f*wire_scale}
Nlon6 lo6 n6 0 0 nmos_lvt l=20n nfin=2
Nlop6 lo6 n6 vdd vdd pmos_lvt l=20n nfin=2
Clo6 lo6 0 0.5f
Cw_lo6 lo6 0 {0.15f*wire_scale}
Nldn6 ld6 n6 0 0 nmos_lvt l=20n nfin=2
Nldp6 ld6 n6 vdd vdd pmos_lvt l=20n nfin=2
Cld6 ld6 0 0.5f
Cw_ld6 ld6 0 {0.15f*wire_scale}
Nlon7 lo7 n7 0 0 nmos_lvt l=20n nfin=2
Nlop7 lo7 n7 vdd vdd pmos_lvt l=20n nfin=2
Clo7 lo7 0 0.5f
Cw_lo7 lo7 0 {0.15f*wire_scale}
Nldn7 ld7 n7 0 0 nmos_lvt l=20n nfin=2
Nldp7 ld7 n7 vdd vdd pmos_lvt l=20n nfin=2
Cld7 ld7 0 0.5f
Cw_ld7 ld7 0 {0.15f*wire_scale}

.ic v(n0)={i0} v(n1)={i1} v(n2)={i2} v(n3)={i3} v(n4)={i4} v(n5)={i5} v(n6)={i6} v(n7)={i7} v(vreg)={vr0}
.options method=trap

.control
set num_threads=1
* sweep every band over the vctrl window
let vlist = vector(5)
let vlist[0] = 0.22
let vlist[1] = 0.2725
let vlist[2] = 0.325
let vlist[3] = 0.3775
let vlist[4] = 0.43
let fgrid = vector(40)
let sweep_ok = 1
let idx = 0
foreach band 0 1 2 3 4 5 6 7
  foreach vname 220 2725 325 3775 430
    reset
    let bit0 = $band - 2*floor($band/2)
    let bit1 = floor($band/2) - 2*floor($band/4)
    let bit2 = floor($band/4)
    let vcv = $vname/10000
    if $vname < 1000
      let vcv = $vname/1000
    end
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam vc = $&vcv
    reset
    tran 1p 4n 0 1p uic
    let tend = time[length(time)-1]
    let tfirst = -1
    let tsecond = -1
    let tlast = -1
    meas tran tfirst when v(n0)=0.275 rise=1 from=1n
    meas tran tsecond when v(n0)=0.275 rise=2 from=1n
    meas tran tlast when v(n0)=0.275 rise=last
    let f = 0
    if tfirst > 0 & tsecond > tfirst & tlast > tsecond & tend > 3.99e-9
      let ncyc = floor((tlast-tfirst)/(tsecond-tfirst)+0.5)
      let f = ncyc/(tlast-tfirst)/1e9
    else
      let sweep_ok = 0
    end
    let fgrid[idx] = f
    let idx = idx + 1
    echo f_b{$band}_v{$vname}_ghz = $&f
    destroy all
  end
end

* Find range and overlap
let fmin = 100
let fmax = 0
let overlap_min = 100
let band = 0
while band < 8
  let fslow = fgrid[5*band+1]
  let ffast = fgrid[5*band+3]
  if fslow < fmin
    let fmin = fslow
  end
  if ffast > fmax
    let fmax = ffast
  end
  if band < 7
    let overlap = 100*(fgrid[5*band+9]/fgrid[5*band] - 1)
    if overlap < overlap_min
      let overlap_min = overlap
    end
  end
  let band = band + 1
end
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_min_pct = $&overlap_min

* find the 3.0 GHz point nearest the window centre
let lock_band = -1
let lock_vc = 0
let best = 1
let band = 0
while band < 8
  let seg = 0
  while seg < 4
    let flo = fgrid[5*band+seg]
    let fhi = fgrid[5*band+seg+1]
    if flo <= 3.0 & fhi > 3.0
      let vcross = vlist[seg] + (3.0-flo)/(fhi-flo)*(vlist[seg+1]-vlist[seg])
      if abs(vcross-0.325) < best
        let best = abs(vcross-0.325)
        let lock_band = band
        let lock_vc = vcross
        let kvco = (fgrid[5*band+3]-fgrid[5*band+1])/0.105
      end
    end
    let seg = seg + 1
  end
  let band = band + 1
end
let lock_pos = 100*(lock_vc-0.20)/0.25
echo lock_band = $&lock_band
echo lock_pos_pct = $&lock_pos
echo kvco_ghz_per_v = $&kvco

* Measure spacing, duty and current at the 3.0 GHz point
reset
let bit0 = lock_band - 2*floor(lock_band/2)
let bit1 = floor(lock_band/2) - 2*floor(lock_band/4)
let bit2 = floor(lock_band/4)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam vc = $&lock_vc
reset
tran 1p 5n 0 1p uic
let tend = time[length(time)-1]
let t0 = -1
let t0next = -1
meas tran t0 when v(n0)=0.275 rise=1 from=2n
meas tran t0next when v(n0)=0.275 rise=2 from=2n
meas tran tfall when v(n0)=0.275 fall=1 from=$&t0
let period = t0next - t0
let spacing_err = 0
let node = 1
let spacing_ok = 1
foreach name n1 n2 n3 n4 n5 n6 n7
  let tk = -1
  meas tran tk when v($name)=0.275 rise=1 from=$&t0
  if tk < t0
    let spacing_ok = 0
  end
  let err = abs(tk - t0 - node*period/8)*1e12
  if err > spacing_err
    let spacing_err = err
  end
  let node = node + 1
end
let duty = 100*(tfall-t0)/period
meas tran iavg avg i(vreg) from=2n to=5n
let ivreg = -iavg*1e3
let fspace = 1e-9/period
if tend < 4.99e-9 | t0 < 0 | t0next < t0 | spacing_ok < 1
  let spacing_ok = 0
end
echo f_lock_ghz = $&fspace
echo spacing_err_ps = $&spacing_err
echo duty_n0_pct = $&duty
echo ivreg_ma = $&ivreg
echo spacing_ok = $&spacing_ok
destroy all

* start from the latched state, reset held for 1 ns
* The operating point is solved with the nodes held at the latched levels, so the run starts from that DC state.
reset
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
alterparam vc = 0.325
alterparam trel = 1n
alterparam i0 = 0
alterparam i4 = 0
alterparam i1 = 0.55
alterparam i5 = 0.55
alterparam i2 = 0
alterparam i6 = 0
alterparam i3 = 0.55
alterparam i7 = 0.55
reset
tran 1p 3n 0 1p
let tend = time[length(time)-1]
let swing = 0
meas tran swing pp v(n0) from=2n to=3n
let start_latched = 0
if swing > 0.3 & tend > 2.99e-9
  let start_latched = 1
end
echo start_latched_ok = $&start_latched
destroy all

* show that the same state holds without reset
reset
alterparam rston = 0
reset
tran 1p 3n 0 1p
let tend = time[length(time)-1]
let swing = 1
meas tran swing pp v(n0) from=2n to=3n
let stuck = 0
if swing < 0.05 & tend > 2.99e-9
  let stuck = 1
end
echo latch_without_reset = $&stuck
destroy all

* start with vreg ramping from 0 V in 100 ns, reset released at 105 ns
reset
alterparam rston = 1
alterparam vr0 = 0
alterparam tramp = 100n
alterparam trel = 105n
alterparam i1 = 0
alterparam i3 = 0
alterparam i5 = 0
alterparam i7 = 0
reset
tran 2p 110n 0 2p uic
let tend = time[length(time)-1]
let swing = 0
meas tran swing pp v(n0) from=108n to=110n
let start_ramp = 0
if swing > 0.3 & tend > 109.9e-9
  let start_ramp = 1
end
echo start_ramp_ok = $&start_ramp
echo sweep_ok = $&sweep_ok
.endc

.end
