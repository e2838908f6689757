* Feedback divider testbench
.param fin=3e9 vswing=0.35 tedge=38p ndiv=12 ms0=0 ms1=0 pq1=0 pq2=0 pq3=0 pq4=0

* supplies and ratio select
Vdd vdd 0 {vdd}
Vdm vdm 0 {vdd}
Vdl vdl 0 {vdd}
Vs0 s0 0 {ms0*vdd}
Vs1 s1 0 {ms1*vdd}

* ring-like nodes, 0 V to the starved rail, through a source resistance
* The 38 ps ramp through 200 Ohm onto 30 fF gives 10 to 90% edges of 31 to 36 ps. Each node
* rests at its mean at the operating point, so the AC-coupled inputs start at their bias, and
* the divider node falls first, which gives the first rising clock from the seeded state.
Vring ringp 0 PULSE({vswing} 0 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vringm ringd ringp PWL(0 {-vswing/2} {tedge} 0)
Rring ringd ring {200*res_scale}
Cring ring 0 {30f*cap_scale}
Vringb ringbp 0 PULSE(0 {vswing} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Vringbm ringbd ringbp PWL(0 {vswing/2} {tedge} 0)
Rringb ringbd ringb {200*res_scale}
Cringb ringb 0 {30f*cap_scale}

* divider chain, with the dummy on the complementary node
Vprobe ring bufin 0
Vprobeb ringb dummyin 0
Xbuf bufin clk vdd 0 divbuf
Xdummy dummyin vdm 0 divbuf_dummy
Xdiv57 clk s0 s1 out vdd 0 div57
Xdiv2 out fb fbb vdd 0 div2

* output buffers on the same nodes, the real one with its sampler
Vmid vmid 0 {vdd/2}
Xobuf ring clkout vdl 0 obuf
Nsmp vmid clkout vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge}
Csmp clkout 0 {20f*wire_scale}
Xobufdummy ringb vdl 0 obuf_dummy

* detector on fb with ref held low, one gate on fbb
Vref refs 0 0
Rref refs ref {200*res_scale}
Xpfd ref fb up upb dn dnb vdl 0 pfd
Nfbbp fbbx fbb vdl vdl pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Nfbbn fbbx fbb 0 0 nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cw_fbbx fbbx 0 {0.15f*wire_scale}

* known waveforms for the measurement check
* Every run measures these beside fb: N cycles at 40% duty from a rising crossing and at 53%
* from a falling one, N + 1 cycles, and a level that never crosses mid-rail.
Vcheck40 check40 0 PULSE(0 {vdd} {7/fin} 5p 5p {0.4*ndiv/fin-5p} {ndiv/fin})
Vcheck53 check53 0 PULSE(0 {vdd} {4/fin} 5p 5p {0.53*ndiv/fin-5p} {ndiv/fin})
Vchecklong checklong 0 PULSE(0 {vdd} {1/fin} 5p 5p {0.5*(ndiv+1)/fin-5p} {(ndiv+1)/fin})
Vcheckflat checkflat 0 {0.3*vdd}

* start state, clock held low
* With the clock low the flip-flop outputs float, and so do the evaluate stacks and the nodes
* between the data and clock PMOS of every stage whose first node is low. Each of them is held
* through the operating point at the value that the start state gives it.
.param sel5={(1-ms0)*(1-ms1)} sel7={ms1}
.param gate={1 - min(1, pq2*min(1, sel5 + pq4) + sel7*pq4)}
.param first1={1 - (1 - pq3)*gate} first2={pq1} first3={1 - pq2} first4={pq3}
.ic v(xbuf.c)={vdd}
.ic v(xdiv57.q1b)={(1-pq1)*vdd} v(xdiv57.q2)={pq2*vdd} v(xdiv57.q3b)={(1-pq3)*vdd} v(xdiv57.q4)={pq4*vdd}
.ic v(xdiv57.a1)={first1*vdd} v(xdiv57.a2)={first2*vdd} v(xdiv57.a3)={first3*vdd} v(xdiv57.a4)={first4*vdd}
.ic v(xdiv57.ax1)={first1*vdd} v(xdiv57.ax2)={first2*vdd} v(xdiv57.ax3)={first3*vdd} v(xdiv57.ax4)={first4*vdd}
.ic v(xdiv57.b1)={vdd} v(xdiv57.b2)={vdd} v(xdiv57.b3)={vdd} v(xdiv57.b4)={vdd}
.ic v(xdiv57.bn1)={first1*vdd} v(xdiv57.bn2)={first2*vdd} v(xdiv57.bn3)={first3*vdd} v(xdiv57.bn4)={first4*vdd}
.ic v(xdiv57.an1)={(1-gate)*vdd}

* self-biased inputs, toggle and detector
* The AC-coupled inputs are held at the bias that a transient operating point finds first. The
* toggle is set with fb low, and the detector then rests with both latches clear and the node
* under its reset stack floating.
.param bias_buf=0.35 bias_dummy=0.35 bias_obuf=0.35 bias_obufdummy=0.35
.ic v(xbuf.a)={bias_buf} v(xbuf.b)={bias_buf} v(xdummy.a)={bias_dummy} v(xdummy.b)={bias_dummy}
.ic v(xobuf.x)={bias_obuf} v(xobuf.n1)={bias_obuf}
.ic v(xobufdummy.x)={bias_obufdummy} v(xobufdummy.n1)={bias_obufdummy}
.ic v(xdiv2.s1)={vdd} v(xdiv2.s2)=0 v(xdiv2.s3)={vdd} v(fb)=0 v(fbb)={vdd}
.ic v(xdiv2.m1)={(1-pq4)*vdd} v(xdiv2.m2)={pq4*vdd} v(xdiv2.m3)={(1-pq4)*vdd}
.ic v(xpfd.ref_q)=0 v(xpfd.ref_x)={vdd} v(xpfd.ref_setb)={vdd} v(xpfd.ref_s2)={vdd}
.ic v(xpfd.fb_q)=0 v(xpfd.fb_x)={vdd} v(xpfd.fb_setb)={vdd} v(xpfd.fb_s2)={vdd}
.ic v(xpfd.both_s)=0 v(xpfd.rst_d1)=0 v(xpfd.rst_d2)={vdd} v(xpfd.rst_d3)=0 v(xpfd.rstb)={vdd}
.ic v(xpfd.ref_d1)={vdd} v(xpfd.ref_d2)=0 v(xpfd.ref_d3)={vdd} v(xpfd.ref_d4)=0 v(xpfd.ref_d5)={vdd}
.ic v(xpfd.fb_d1)={vdd} v(xpfd.fb_d2)=0 v(xpfd.fb_d3)={vdd} v(xpfd.fb_d4)=0 v(xpfd.fb_d5)={vdd}

* The 1 GOhm shunt on every node leaks under 1 mV from a dynamic node in a half cycle at
* 1.4 GHz. With 10 GOhm one start state in 48 still failed at ff, -20 C and 0.665 V.
* Tighten chgtol so that the wire capacitors hold the time step through each edge, because
* the device charges take no part in the truncation error.
.options method=trap rshunt=1e9 chgtol=3e-17

.control
set num_threads=1

* find the bias of the AC-coupled inputs by a transient operating point, then restore the defaults
optran 0 0 0 100p 50n 0
op
let bias_buf = v(xbuf.a)
let bias_dummy = v(xdummy.a)
let bias_obuf = v(xobuf.x)
let bias_obufdummy = v(xobufdummy.x)
echo "bias of divbuf $&bias_buf V, dummy $&bias_dummy V, obuf $&bias_obuf V, dummy $&bias_obufdummy V"
alterparam bias_buf = $&bias_buf
alterparam bias_dummy = $&bias_dummy
alterparam bias_obuf = $&bias_obuf
alterparam bias_obufdummy = $&bias_obufdummy
optran 1 1 1 100n 10u 0
destroy all
save v(ring) v(fb) v(check40) v(check53) v(checklong) v(checkflat) v(vdd) i(vdd) i(vdm) i(vprobe) i(vprobeb)

* define the worst duty error over a vector of duties
define duty_error(duties) vecmax(abs(duties - 50))

* list the cases
compose mhzlist values 1400 1400 3000 3000 4500 5500 6600 6600
compose mvlist values 350 500 350 500 350 350 350 500
compose nlist values 10 12 14
compose start10 values 0 2 5 7 9 11 13 15
compose start12 values 0 2 9 11 13 15
compose start14 values 9 11 13 15
let next10 = 0
let next12 = 0
let next14 = 0
let runs = 0
let failed_runs = 0
let wrong_ratios = 0
let check_failures = 0
let duties = 0*vector(length(mhzlist)*length(nlist)) + 50
let ring_edge_ps = 0
let expected = vector(5)
let measured_good = vector(5)
let measured_ratio = vector(5)
let measured_duty = vector(5)

let ci = 0
while ci < length(mhzlist)
  let ni = 0
  while ni < length(nlist)
    let mhz = mhzlist[ci]
    let mv = mvlist[ci]
    let nd = nlist[ni]
    let f = 1e6*mhz
    let vs = 1e-3*mv
    set label = n{$&nd}_{$&mhz}mhz_{$&mv}mv

    * select the ratio and the next start state with no predecessor
    let s0v = 0
    let s1v = 0
    if nd = 10
      let code = start10[next10 % length(start10)]
      let next10 = next10 + 1
    end
    if nd = 12
      let s0v = 1
      let code = start12[next12 % length(start12)]
      let next12 = next12 + 1
    end
    if nd = 14
      let s1v = 1
      let code = start14[next14 % length(start14)]
      let next14 = next14 + 1
    end
    let q1 = code % 2
    let q2 = floor(code/2) % 2
    let q3 = floor(code/4) % 2
    let q4 = floor(code/8) % 2
    alterparam fin = $&f
    alterparam vswing = $&vs
    alterparam ndiv = $&nd
    alterparam ms0 = $&s0v
    alterparam ms1 = $&s1v
    alterparam pq1 = $&q1
    alterparam pq2 = $&q2
    alterparam pq3 = $&q3
    alterparam pq4 = $&q4
    reset

    * run 6 cycles to settle, then up to half a period and one whole fb period
    let tset = 6/f
    let tstop = (8 + 1.6*nd)/f
    let tmax = 0.05/f
    tran 1p $&tstop 0 $&tmax
    let runs = runs + 1

    * check that the run reached its end
    let good = 1
    let tend = time[length(time)-1]
    if tend < 0.9999*tstop
      echo "run $label: stopped at $&tend s of $&tstop s"
      let good = 0
    end

    * measure the input period over ten ring cycles
    let vm = vs/2
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(ring)=$&vm fall=2
    meas tran t2 when v(ring)=$&vm fall=12
    if t1 < 0 | t2 <= t1
      echo "run $label: ring crossings missing"
      let good = 0
    end
    let pin = (t2 - t1)/10
    if pin <= 0
      let pin = 1/f
    end

    * measure one period from the first crossing and its duty, on fb and on each known waveform
    let vh = v(vdd)[0]/2
    let si = 0
    foreach signal fb check40 check53 checklong checkflat
      let c1 = -1
      let c2 = -1
      let c3 = -1
      let level = -1
      let measured_good[si] = 0
      let measured_ratio[si] = 0
      let measured_duty[si] = 0

      * skip a waveform that never crosses mid-rail, since a failed meas voids the run
      let top = vecmax(v($signal))
      let bottom = vecmin(v($signal))
      if good = 1 & top > vh & bottom < vh
        meas tran c1 when v($signal)=$&vh cross=1 td=$&tset
        meas tran c2 when v($signal)=$&vh cross=2 td=$&tset
        meas tran c3 when v($signal)=$&vh cross=3 td=$&tset
        if c1 > 0 & c2 > c1 & c3 > c2
          let tmid = (c1 + c2)/2
          meas tran level find v($signal) at=$&tmid
          let high = c2 - c1
          if level < vh
            let high = c3 - c2
          end
          let measured_good[si] = 1
          let measured_ratio[si] = (c3 - c1)/pin
          let measured_duty[si] = 100*high/(c3 - c1)
        end
      end
      if si = 0
        let fb_c1 = c1
        let fb_c3 = c3
      end
      let si = si + 1
    end

    * report fb
    let ratio = measured_ratio[0]
    let duty = measured_duty[0]
    if measured_good[0] = 1
      echo "ratio_$label = $&ratio"
      echo "duty_{$label}_pct = $&duty"
      let slot = runs - 1
      let duties[slot] = duty
      if abs(ratio - nd) > 0.25
        echo "run $label: divides by $&ratio"
        let wrong_ratios = wrong_ratios + 1
      end
    else
      echo "run $label: fb crossings missing or out of order"
      let slot = runs - 1
      let duties[slot] = 50
      let failed_runs = failed_runs + 1
    end

    * hold the measurement to the known waveforms
    if good = 1
      let expected[1] = 40
      let expected[2] = 53
      let si = 1
      while si < 3
        let error_ratio = abs(measured_ratio[si] - nd)
        let error_duty = abs(measured_duty[si] - expected[si])
        if measured_good[si] = 0 | error_ratio > 0.001 | error_duty > 0.01
          let check_ratio = measured_ratio[si]
          let check_duty = measured_duty[si]
          echo "run $label: check waveform $&si reads ratio $&check_ratio duty $&check_duty"
          let check_failures = check_failures + 1
        end
        let si = si + 1
      end
      let check_ratio = measured_ratio[3]
      if measured_good[3] = 0 | abs(check_ratio - nd - 1) > 0.001 | abs(check_ratio - nd) <= 0.25
        echo "run $label: the N + 1 waveform reads $&check_ratio and must count as wrong"
        let check_failures = check_failures + 1
      end
      if measured_good[4] = 1
        echo "run $label: the flat waveform gave a period"
        let check_failures = check_failures + 1
      end
    end

    * measure the drive edge, 10 to 90%
    if good = 1 & runs = 1
      let e1 = -1
      let e2 = -1
      let vlo = 0.1*vs
      let vhi = 0.9*vs
      meas tran e1 when v(ring)=$&vlo rise=2
      meas tran e2 when v(ring)=$&vhi rise=2
      let ring_edge_ps = 1e12*(e2 - e1)
    end

    * measure power, input load and delay at 3.0 GHz for N = 12
    if measured_good[0] = 1 & mhz = 3000 & nd = 12
      let iavg = 0
      let idum = 0
      let qin = 0
      let qdum = 0
      let iin = abs(i(vprobe))
      let idin = abs(i(vprobeb))
      meas tran iavg avg i(vdd) from=$&fb_c1 to=$&fb_c3
      meas tran idum avg i(vdm) from=$&fb_c1 to=$&fb_c3
      meas tran qin avg iin from=$&fb_c1 to=$&fb_c3
      meas tran qdum avg idin from=$&fb_c1 to=$&fb_c3
      let power_mw = -1e3*v(vdd)[0]*(iavg + 7*idum)
      let input_ff = 1e15*qin/(2*vs*f)
      let dummy_input_ff = 1e15*qdum/(2*vs*f)
      echo "power_{$&mv}mv_mw = $&power_mw"
      echo "input_{$&mv}mv_ff = $&input_ff"
      echo "dummy_input_{$&mv}mv_ff = $&dummy_input_ff"
      let tfrom = fb_c1 - 1/f
      let tr = -1
      meas tran tr when v(ring)=$&vm fall=1 td=$&tfrom
      if tr > 0
        let delay_ps = 1e12*(fb_c1 - tr)
        echo "delay_{$&mv}mv_ps = $&delay_ps"
      else
        echo "run $label: no ring edge before fb"
        let failed_runs = failed_runs + 1
      end
    end
    destroy all
    let ni = ni + 1
  end
  let ci = ci + 1
end

* check the worst-duty pick in both orders
let pair = vector(2)
let pair[0] = 47
let pair[1] = 52.5
let worst_forward = duty_error(pair)
let pair[0] = 52.5
let pair[1] = 47
let worst_reverse = duty_error(pair)
if abs(worst_forward - 3) > 1e-9 | abs(worst_reverse - 3) > 1e-9
  echo "worst duty pick reads $&worst_forward and $&worst_reverse, not 3"
  let check_failures = check_failures + 1
end

* summary
let fb_duty_error_pct = duty_error(duties)
echo "runs = $&runs"
echo "failed_runs = $&failed_runs"
echo "wrong_ratios = $&wrong_ratios"
echo "check_failures = $&check_failures"
echo "fb_duty_error_pct = $&fb_duty_error_pct"
echo "ring_edge_ps = $&ring_edge_ps"
if failed_runs > 0 | wrong_ratios > 0 | check_failures > 0
  echo "tb_div failed"
  quit 1
end
.endc
.end
