* Feedback clock buffer testbench
.param fin=500e6

* supplies
Vdd vdd 0 {vdd}

* divider input through a source resistance, as div57 drives it
Vin inp 0 PULSE(0 {vdd} {0.25/fin} 20p 20p {0.5/fin-20p} {1/fin})
Rin inp in {500*res_scale}
Cw_in in 0 {0.15f*wire_scale}

* divide by two with the buffer on fbb, and a bare copy as the macro had it
Xdiv2 in fb fbb vdd 0 div2
Xbuf fbb fb_clk vdd 0 fbbuf
Xbare in fb_bare fbb_bare vdd 0 div2

* the detector's first two fb stages on each fb
Nd1p d1 fb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd1n d1 fb 0 0 nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd2p d2 d1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nd2n d2 d1 0 0 nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Cw_d1 d1 0 {0.15f*wire_scale}
Cw_d2 d2 0 {0.15f*wire_scale}
Nb1p b1 fb_bare vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nb1n b1 fb_bare 0 0 nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nb2p b2 b1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nb2n b2 b1 0 0 nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Cw_b1 b1 0 {0.15f*wire_scale}
Cw_b2 b2 0 {0.15f*wire_scale}

* the logic's clock root at the end of its route
.include $ROOT/benches/fb_clk_load.sp
Xload fb_clk root vdd 0 fb_clk_load

* start state, toggle set with fb low
.ic v(xdiv2.s1)={vdd} v(xdiv2.s2)=0 v(xdiv2.s3)={vdd} v(fb)=0 v(fbb)={vdd}
.ic v(xdiv2.m1)={vdd} v(xdiv2.m2)=0 v(xdiv2.m3)={vdd}
.ic v(xbare.s1)={vdd} v(xbare.s2)=0 v(xbare.s3)={vdd} v(fb_bare)=0 v(fbb_bare)={vdd}
.ic v(xbare.m1)={vdd} v(xbare.m2)=0 v(xbare.m3)={vdd}
.ic v(xbuf.a)=0 v(xbuf.b)={vdd} v(fb_clk)=0 v(root)=0 v(xload.q)={vdd}
.ic v(d1)={vdd} v(d2)=0 v(b1)={vdd} v(b2)=0

* Tighten chgtol so that the wire capacitors hold the time step through each edge, as in
* tb_div. Without it the ss run at -20 C stopped on a too-small step at the input.
.options method=trap chgtol=3e-17

.control
set num_threads=1

* 250 MHz in lock and 660 MHz, the band search's fastest feedback
compose fbmhz values 250 660
let failures = 0
let ci = 0
while ci < length(fbmhz)
  let mhz = fbmhz[ci]
  let f = 2e6*mhz
  alterparam fin = $&f
  reset

  * run 20 input cycles, judge the last 8 fb periods
  let tstop = 20/f
  let tmax = 0.01/f
  tran 0.5p $&tstop 0 $&tmax
  let tend = time[length(time)-1]
  if tend < 0.9999*tstop
    echo "fb at $&mhz MHz: stopped at $&tend s of $&tstop s"
    let failures = failures + 1
  end
  let vm = 0.5*v(vdd)[0]
  let vlo = 0.2*v(vdd)[0]
  let vhi = 0.8*v(vdd)[0]
  let tfrom = 4/f

  * delays from fb to the port and to the clock root, and fb against its bare copy
  let fr1 = -1
  let fr5 = -1
  let fc1 = -1
  let rc1 = -1
  let rc5 = -1
  let ff1 = -1
  let cf1 = -1
  let rf1 = -1
  let br1 = -1
  let bf1 = -1
  meas tran fr1 when v(fb)=$&vm rise=1 td=$&tfrom
  meas tran fr5 when v(fb)=$&vm rise=5 td=$&tfrom
  meas tran fc1 when v(fb_clk)=$&vm rise=1 td=$&fr1
  meas tran rc1 when v(root)=$&vm rise=1 td=$&fr1
  meas tran rc5 when v(root)=$&vm rise=5 td=$&fr1
  meas tran ff1 when v(fb)=$&vm fall=1 td=$&tfrom
  meas tran cf1 when v(fb_clk)=$&vm fall=1 td=$&ff1
  meas tran rf1 when v(root)=$&vm fall=1 td=$&ff1
  meas tran br1 when v(fb_bare)=$&vm rise=1 td=$&tfrom
  meas tran bf1 when v(fb_bare)=$&vm fall=1 td=$&tfrom
  if fr1 < 0 | fr5 < 0 | fc1 < 0 | rc1 < 0 | rc5 < 0 | ff1 < 0 | cf1 < 0 | rf1 < 0 | br1 < 0 | bf1 < 0
    echo "fb at $&mhz MHz: an edge is missing"
    let failures = failures + 1
  else
    let port_rise_delay_ps = 1e12*(fc1 - fr1)
    let port_fall_delay_ps = 1e12*(cf1 - ff1)
    let rise_delay_ps = 1e12*(rc1 - fr1)
    let fall_delay_ps = 1e12*(rf1 - ff1)
    let period_error_pct = 100*((rc5 - rc1)/(fr5 - fr1) - 1)
    let fb_shift_ps = 1e12*max(abs(fr1 - br1), abs(ff1 - bf1))
    echo "port_rise_delay_{$&mhz}mhz_ps = $&port_rise_delay_ps"
    echo "port_fall_delay_{$&mhz}mhz_ps = $&port_fall_delay_ps"
    echo "rise_delay_{$&mhz}mhz_ps = $&rise_delay_ps"
    echo "fall_delay_{$&mhz}mhz_ps = $&fall_delay_ps"
    echo "period_error_{$&mhz}mhz_pct = $&period_error_pct"
    echo "fb_shift_{$&mhz}mhz_ps = $&fb_shift_ps"

    * edges and levels at the clock root over the judged periods
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    meas tran e1 when v(root)=$&vlo rise=1 td=$&fr1
    meas tran e2 when v(root)=$&vhi rise=1 td=$&fr1
    meas tran e3 when v(root)=$&vhi fall=1 td=$&ff1
    meas tran e4 when v(root)=$&vlo fall=1 td=$&ff1
    let top = 0
    let bottom = 0
    meas tran top max v(root) from=$&rc1 to=$&rc5
    meas tran bottom min v(root) from=$&rc1 to=$&rc5
    let rise_ps = 1e12*(e2 - e1)
    let fall_ps = 1e12*(e4 - e3)
    let swing_pct = 100*(top - bottom)/v(vdd)[0]
    echo "rise_{$&mhz}mhz_ps = $&rise_ps"
    echo "fall_{$&mhz}mhz_ps = $&fall_ps"
    echo "swing_{$&mhz}mhz_pct = $&swing_pct"
  end
  let ci = ci + 1
end
echo "measure_failures = $&failures"
.endc
.end
