* Feedback divider testbench
.param fin=3e9 ms0=0 ms1=0 pq1=0 pq2=0 pq3=0 pq4=0
.param vreg={0.786*vdd}

* supplies
Vdd vdd 0 {vdd}
Vdm vdm 0 {vdd}
Vdl vdl 0 {vdd}
Vs0 s0 0 {ms0*vdd}
Vs1 s1 0 {ms1*vdd}

* ring-like clock on the regulated rail
* The first inverter is self-biased so that the ring node sits at its running mean at the operating point.
Vrg vreg 0 {vreg}
Vsin sine 0 sin(0 {0.6*vreg} {fin})
Cdrv sine drv 20f
Rdrv drv ringb 1Meg
Nd1p ringb drv vreg vreg pmos_lvt l=20n nfin=6
Nd1n ringb drv 0 0 nmos_lvt l=20n nfin=6
Nd2p ring ringb vreg vreg pmos_lvt l=20n nfin=6
Nd2n ring ringb 0 0 nmos_lvt l=20n nfin=6

* divider chain, with the dummy on the complementary node
Xbuf ring clk vdd 0 divbuf
Xdummy ringb vdm 0 divbuf_dummy
Xdiv57 clk s0 s1 out vdd 0 div57
Xdiv2 out fb fbb vdd 0 div2

* output buffers, the real one with its sampler
Vmid vmid 0 {vdd/2}
Xobuf ring clkout vdl 0 obuf
Nsmp_x vmid clkout vmid 0 nmos_lvt l=20n nfin=32
Csmp_x clkout 0 5f
Xobufdummy ringb vdl 0 obuf_dummy

* detector on fb, ref held low, outputs unloaded
Vref refs 0 0
Rref refs ref 200
Xpfd ref fb up upb dn dnb vdl 0 pfd
Nfbbp fbbx fbb vdl vdl pmos_lvt l=20n nfin=1
Nfbbn fbbx fbb 0 0 nmos_lvt l=20n nfin=1

* start state
* The clock is held low at the operating point, so the counter outputs float and keep their initial
* values until the first rising clock edge. Those floating nodes need the shunt to converge.
.ic v(xbuf.c)={vdd}
.ic v(xdiv57.q1b)={(1-pq1)*vdd} v(xdiv57.q2)={pq2*vdd} v(xdiv57.q3b)={(1-pq3)*vdd} v(xdiv57.q4)={pq4*vdd}
.options method=trap rshunt=1e10

.control
set num_threads=1
save v(ring) v(fb) v(vdd) i(vdd) i(vdm)

* runs 0-2 nominal, 3-5 at 4.5 GHz, 6-8 at 2.0 GHz, 9-17 further start states at 4.5 GHz
compose flist values 2.5e9 3.0e9 3.5e9 4.5e9 4.5e9 4.5e9 2.0e9 2.0e9 2.0e9 4.5e9 4.5e9 4.5e9 4.5e9 4.5e9 4.5e9 4.5e9 4.5e9 4.5e9
compose nlist values 5 6 7 5 6 7 5 6 7 5 5 5 5 5 6 6 6 7
compose q1list values 1 0 1 1 1 1 0 1 1 0 1 1 1 1 0 1 1 1
compose q2list values 0 1 0 0 0 0 1 1 1 0 1 0 1 1 0 0 1 1
compose q3list values 1 0 0 1 1 1 0 0 0 0 1 0 0 1 0 0 1 1
compose q4list values 0 0 1 1 1 1 0 1 1 0 0 1 1 1 0 1 1 1
let nrun = length(flist)
let hratio = vector(nrun)
let duty = vector(3)
let ok = vector(nrun)
let ivdd_ua = 0
let ivdd_dummy_ua = 0
let delay_ps = 0

let k = 0
while k < nrun
  let f = flist[k]
  let nd = nlist[k]
  let s0v = 0
  let s1v = 0
  if nd = 6
    let s0v = 1
  end
  if nd = 7
    let s1v = 1
  end
  let p1 = q1list[k]
  let p2 = q2list[k]
  let p3 = q3list[k]
  let p4 = q4list[k]
  alterparam fin = $&f
  alterparam ms0 = $&s0v
  alterparam ms1 = $&s1v
  alterparam pq1 = $&p1
  alterparam pq2 = $&p2
  alterparam pq3 = $&p3
  alterparam pq4 = $&p4
  reset
  let tset = 8/f
  let tstop = (8 + 3.2*nd)/f
  tran 1p $&tstop 0 1p

  * check that the run reached its end
  let tend = time[length(time)-1]
  if tend < 0.999*tstop
    echo "run $&k stopped early at $&tend"
    let ok[k] = 0
  end
  let vh = v(vdd)[0]/2

  * three fb crossings after the counter has settled
  let c1 = -1
  let c2 = -1
  let c3 = -1
  meas tran c1 when v(fb)=$&vh cross=1 td=$&tset
  meas tran c2 when v(fb)=$&vh cross=2 td=$&tset
  meas tran c3 when v(fb)=$&vh cross=3 td=$&tset
  let h1 = (c2 - c1)*f
  let h2 = (c3 - c2)*f
  let hratio[k] = (h1 + h2)/2
  let ok[k] = 0
  if c1 > 0
    if c3 > c2
      if abs(h1 - nd) < 0.25
        if abs(h2 - nd) < 0.25
          let ok[k] = 1
        end
      end
    end
  end
  if tend < 0.999*tstop
    let ok[k] = 0
  end

  * duty from the sign of fb between the first two crossings
  if k < 3
    let tmid = (c1 + c2)/2
    meas tran vmid find v(fb) at=$&tmid
    if vmid > vh
      let duty[k] = 100*h1/(h1 + h2)
    else
      let duty[k] = 100*h2/(h1 + h2)
    end
  end

  * supply current and delay at 3.0 GHz
  if k = 1
    let iavg = 0
    let idum = 0
    meas tran iavg avg i(vdd) from=$&c1 to=$&c3
    meas tran idum avg i(vdm) from=$&c1 to=$&c3
    let ivdd_ua = -1e6*iavg
    let ivdd_dummy_ua = -1e6*idum
    let tfrom = c1 - 1/f
    let tr = -1
    meas tran tr when v(ring)=$&vh fall=1 td=$&tfrom
    let delay_ps = 1e12*(c1 - tr)
    if tr < 0
      let delay_ps = -1
    end
  end

  let hk = hratio[k]
  let okk = ok[k]
  echo "run $&k: fin $&f Hz, divide by $&nd, half period $&hk cycles, ok $&okk"
  let k = k + 1
end

* figures
let ratio_n10 = 2*hratio[0]
let ratio_n12 = 2*hratio[1]
let ratio_n14 = 2*hratio[2]
let fb_duty_pct = duty[0]
let fb_duty_err_pct = abs(duty[0] - 50)
let j = 1
while j < 3
  if abs(duty[j] - 50) > fb_duty_err_pct
    let fb_duty_pct = duty[j]
    let fb_duty_err_pct = abs(duty[j] - 50)
  end
  let j = j + 1
end
let fmax_ok = ok[3]*ok[4]*ok[5]
let fmin_ok = ok[6]*ok[7]*ok[8]
let self_start_ok = 1
let j = 0
while j < nrun
  let self_start_ok = self_start_ok*ok[j]
  let j = j + 1
end
let vsup = v(vdd)[0]
let power_mw = 1e-3*vsup*(ivdd_ua + 7*ivdd_dummy_ua)
echo "ratio_n10 = $&ratio_n10"
echo "ratio_n12 = $&ratio_n12"
echo "ratio_n14 = $&ratio_n14"
echo "fb_duty_pct = $&fb_duty_pct"
echo "fb_duty_err_pct = $&fb_duty_err_pct"
echo "fmax_ok = $&fmax_ok"
echo "fmin_ok = $&fmin_ok"
echo "self_start_ok = $&self_start_ok"
echo "ivdd_ua = $&ivdd_ua"
echo "ivdd_dummy_ua = $&ivdd_dummy_ua"
echo "power_mw = $&power_mw"
echo "delay_ps = $&delay_ps"
.endc
.end
