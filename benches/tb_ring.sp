Ring oscillator testbench

.param b0=0 b1=0 b2=0
.param p1=0.22 p2=0.2725 p3=0.325 p4=0.3775 p5=0.43
.param tstart=1n tstep=2.5n
.param vr0=0.55 tramp=1p
.param rst0=1 trise=10p tfall=50p
.param tcount=1 tedge=1
.csparam tstart={tstart}
.csparam tstep={tstep}

* Supplies and the regulator's output capacitor
Vvdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
Vreg vreg_src 0 PWL(0 {vr0} {tramp} 0.55)
Rreg vreg_src vreg {0.5*res_scale}
Creg vreg 0 {200p*cap_scale}

* Step vctrl through the filter impedance
Vctl vctrl_src 0 PWL(0 {p1} {tstart+tstep} {p1} {tstart+tstep+20p} {p2} {tstart+2*tstep} {p2}
+ {tstart+2*tstep+20p} {p3} {tstart+3*tstep} {p3} {tstart+3*tstep+20p} {p4} {tstart+4*tstep} {p4}
+ {tstart+4*tstep+20p} {p5})
Rctl vctrl_src vctrl {1k*res_scale}

* Drive band code and reset at VDD level
Vb0 band0_src 0 {b0*vdd}
Rb0 band0_src band0 {200*res_scale}
Vb1 band1_src 0 {b1*vdd}
Rb1 band1_src band1 {200*res_scale}
Vb2 band2_src 0 {b2*vdd}
Rb2 band2_src band2 {200*res_scale}
Vrst rst_src 0 PWL(0 {rst0*vdd} {trise} {rst0*vdd} {trise+20p} {vdd} {tfall} {vdd} {tfall+20p} 0)
Rrst rst_src rst {200*res_scale}

Xdut vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring

* Load every node with an output buffer and a divider buffer input
Xob0 n0 clk180 vdd 0 obuf
Xob2 n2 clk270 vdd 0 obuf
Xob4 n4 clk0 vdd 0 obuf
Xob6 n6 clk90 vdd 0 obuf
Xobd1 n1 vdd 0 obuf_dummy
Xobd3 n3 vdd 0 obuf_dummy
Xobd5 n5 vdd 0 obuf_dummy
Xobd7 n7 vdd 0 obuf_dummy
Xdb0 n0 dclk vdd 0 divbuf
Xdbd1 n1 vdd 0 divbuf_dummy
Xdbd2 n2 vdd 0 divbuf_dummy
Xdbd3 n3 vdd 0 divbuf_dummy
Xdbd4 n4 vdd 0 divbuf_dummy
Xdbd5 n5 vdd 0 divbuf_dummy
Xdbd6 n6 vdd 0 divbuf_dummy
Xdbd7 n7 vdd 0 divbuf_dummy
Cw_dclk dclk 0 {0.15f*wire_scale}

* Load the output buffers with samplers and their routes
Nsmp0 vmid clk0 vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge}
Nsmp90 vmid clk90 vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge}
Nsmp180 vmid clk180 vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge}
Nsmp270 vmid clk270 vmid 0 nmos_lvt l=20n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge}
Csmp0 clk0 0 {20f*wire_scale}
Csmp90 clk90 0 {20f*wire_scale}
Csmp180 clk180 0 {20f*wire_scale}
Csmp270 clk270 0 {20f*wire_scale}

* Known answers for the measurements
* These sources are no part of the design. They stay idle until tcount or
* tedge is set to 0, because their edges would otherwise cost time steps in
* every run. kclk runs at 3.1546 GHz, kstop stops after nine cycles and
* kgarble has uneven periods, so the count must reject the last two. kse has
* a 20 ps rising and a 30 ps falling ramp and a 48.896% duty. The kp set is
* 45 degrees apart at 320 ps, except kp2a and kp5b (0.8 ps late) and kp5a and
* kp2b (1.5 ps early).
Vkclk kclk 0 PULSE(-0.2 0.2 {tcount} 20p 20p 140p 317p 14)
Vkstop kstop 0 PULSE(-0.2 0.2 {tcount} 20p 20p 140p 317p 9)
Vkgarble kgarble 0 PWL(0 -0.2 1.79n -0.2 1.81n 0.2 1.95n 0.2 1.97n -0.2 2.09n -0.2 2.11n 0.2
+ 2.35n 0.2 2.37n -0.2 2.59n -0.2 2.61n 0.2 2.78n 0.2 2.80n -0.2 2.94n -0.2 2.96n 0.2
+ 3.15n 0.2 3.17n -0.2 3.39n -0.2 3.41n 0.2) td={tcount}
Vkse kse 0 PULSE(0 0.4 {tedge} 20p 30p 130p 317p 16)
Vkp0 kp0 0 PULSE(-0.2 0.2 {tedge} 20p 20p 140p 320p 16)
Vkp1 kp1 0 PULSE(-0.2 0.2 {tedge+40p} 20p 20p 140p 320p 16)
Vkp2a kp2a 0 PULSE(-0.2 0.2 {tedge+80.8p} 20p 20p 140p 320p 16)
Vkp2b kp2b 0 PULSE(-0.2 0.2 {tedge+78.5p} 20p 20p 140p 320p 16)
Vkp3 kp3 0 PULSE(-0.2 0.2 {tedge+120p} 20p 20p 140p 320p 16)
Vkp4 kp4 0 PULSE(-0.2 0.2 {tedge+160p} 20p 20p 140p 320p 16)
Vkp5a kp5a 0 PULSE(-0.2 0.2 {tedge+198.5p} 20p 20p 140p 320p 16)
Vkp5b kp5b 0 PULSE(-0.2 0.2 {tedge+200.8p} 20p 20p 140p 320p 16)
Vkp6 kp6 0 PULSE(-0.2 0.2 {tedge+240p} 20p 20p 140p 320p 16)
Vkp7 kp7 0 PULSE(-0.2 0.2 {tedge+280p} 20p 20p 140p 320p 16)

* Hold n0, n4 and n6 low through the operating point
* With reset high this is the reset state. With reset low the rest of the ring
* follows into the equal-pair latch, which the start-up run needs.
.ic v(n0)=0 v(n4)=0 v(n6)=0

* Loosen the operating point and the sweep, integrate with gear
* The plain operating point failed in some bands at -20 C, and the trapezoidal
* rule lost its time step on vreg at ff, -20 C in band 0. The sweep runs at a
* relative tolerance of 1e-3, which moved band 3 by 0.03% at tt.
.options method=gear reltol=1e-3 itl1=1000 vntol=1e-5 abstol=1e-10 gmin=1e-11

.control
set num_threads=1
compose vlist values 0.22 0.2725 0.325 0.3775 0.43
let sweep_stop = tstart + 5*tstep
let ring_grid = vector(40)
let current_grid = vector(40)
let vhigh_grid = vector(40)
let headroom_grid = vector(40)
let count_known = vector(4)
let lock_vc = 0
let lock_band = -1

* Build the known tables
* tab_a and tab_b put their worst gain, overlap and nearest band early and late
* in the code order. tab_swap has two bands out of order, tab_zero a missing
* point, and tab_high no 3.0 GHz point in any band.
compose tab_a_steps values 0.88 0.80 0.88 0.88 0.88 0.84 0.88
compose tab_b_steps values 0.88 0.84 0.88 0.88 0.88 0.76 0.88
compose tab_a_curv values 0 4.761904762 0 0 0 0 2.116402116 0
compose tab_b_curv values 0 2.116402116 0 0 0 0 4.761904762 0
foreach table tab_a tab_b
  let steps = {$table}_steps
  let curv = {$table}_curv
  let grid = vector(40)
  let fband = 5
  let band = 0
  while band < 8
    let point = 0
    while point < 5
      let x = vlist[point] - 0.325
      let grid[5*band+point] = fband*(1 + 2*x + curv[band]*x*x)
      let point = point + 1
    end
    if band < 7
      let fband = fband*steps[band]
    end
    let band = band + 1
  end
  let {$table}_grid = grid
end
let tab_swap_grid = tab_a_grid
let point = 0
while point < 5
  let held = tab_swap_grid[15+point]
  let tab_swap_grid[15+point] = tab_swap_grid[20+point]
  let tab_swap_grid[20+point] = held
  let point = point + 1
end
let tab_zero_grid = tab_a_grid
let tab_zero_grid[17] = 0
let tab_high_grid = 2.5*tab_a_grid

* Sweep every band over the vctrl window
foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam tcount = 1
  if code = 0
    alterparam tcount = 0
  end
  reset
  echo run band $band
  tran 2p $&sweep_stop 0 2p
  let tend = time[length(time)-1]
  if tend < sweep_stop*(1-1e-6)
    echo error: band $band stopped at $&tend s
    quit 1
  end
  let sig_ring = v(n0) - v(n4)
  let sig_kclk = v(kclk)
  let sig_kstop = v(kstop)
  let sig_kgarble = v(kgarble)
  foreach step 0 1 2 3 4
    let wa = tstart + ($step + 0.3)*tstep
    let wb = tstart + ($step + 1)*tstep
    set signals = ( ring )
    if code = 0 & $step = 0
      set signals = ( ring kclk kstop kgarble )
    end

    * Count whole cycles of each signal over the window
    foreach signal $signals
      let t1 = -1
      let t2 = -1
      let tl = -1
      meas tran t1 when sig_{$signal}=0 rise=1 from=$&wa to=$&wb
      meas tran t2 when sig_{$signal}=0 rise=2 from=$&wa to=$&wb
      meas tran tl when sig_{$signal}=0 rise=last from=$&wa to=$&wb
      if t1 < wa | t2 <= t1 | tl < t2
        echo error: no cycles of $signal in band $band, step $step
        quit 1
      end
      let period = t2 - t1
      let cycles = (tl - t1)/period
      let whole = floor(cycles + 0.5)
      let counted = 1
      if abs(cycles - whole) > 0.2 | t1 - wa > 1.5*period | wb - tl > 1.5*period
        let counted = 0
      end
      let {$signal}_counted = counted
      let {$signal}_freq = whole/(tl - t1)/1e9
      let {$signal}_t1 = t1
      let {$signal}_tl = tl
    end
    if ring_counted = 0
      echo error: band $band, step $step has uneven or missing cycles
      quit 1
    end
    if code = 0 & $step = 0
      let count_known[0] = kclk_counted
      let count_known[1] = kstop_counted
      let count_known[2] = kgarble_counted
      let count_known[3] = kclk_freq
    end

    * Average rail current and rail levels over the counted cycles
    let iavg = 1
    let vhavg = -1
    let vravg = -1
    meas tran iavg avg i(vreg) from=$&ring_t1 to=$&ring_tl
    meas tran vhavg avg v(xdut.vhigh) from=$&ring_t1 to=$&ring_tl
    meas tran vravg avg v(vreg) from=$&ring_t1 to=$&ring_tl
    if iavg >= 0 | vhavg <= 0 | vravg <= 0
      echo error: no rail current or level in band $band, step $step
      quit 1
    end
    let index = 5*code + $step
    let ring_grid[index] = ring_freq
    let current_grid[index] = -1e3*iavg
    let vhigh_grid[index] = vhavg
    let headroom_grid[index] = 1e3*(vravg - vhavg)
    let fpoint = ring_freq
    let ipoint = -1e3*iavg
    let vpoint = vlist[$step]
    echo band $band at $&vpoint V: $&fpoint GHz and $&ipoint mA
  end
  destroy all
end

* Judge every table alike, the known ones first
foreach table tab_a tab_b tab_swap tab_zero tab_high ring
  let grid = {$table}_grid
  let table_ok = 1
  let lock_found = 0

  * Reject missing points, falling gain and bands out of order
  let band = 0
  while band < 8
    let point = 0
    while point < 5
      if grid[5*band+point] <= 0
        let table_ok = 0
      end
      if point > 0
        if grid[5*band+point] <= grid[5*band+point-1]
          let table_ok = 0
        end
      end
      let point = point + 1
    end
    if band > 0
      let slower = grid[5*band] + grid[5*band+4]
      let faster = grid[5*band-5] + grid[5*band-1]
      if slower >= faster
        let table_ok = 0
      end
    end
    let band = band + 1
  end
  let {$table}_ok = table_ok

  if table_ok > 0
    * Take range at 25 and 75% of the window, overlap over the whole window
    let fmin = 1e3
    let fmax = 0
    let overlap_min = 1e3
    let ratio_min = 2
    let ratio_band = -1
    let ratios = vector(8)
    let band = 0
    while band < 8
      let base = 5*band
      if grid[base+1] < fmin
        let fmin = grid[base+1]
      end
      if grid[base+3] > fmax
        let fmax = grid[base+3]
      end
      if band < 7
        let centre = (grid[base] + grid[base+4] + grid[base+5] + grid[base+9])/4
        let overlap = 100*(grid[base+9] - grid[base])/centre
        if overlap < overlap_min
          let overlap_min = overlap
        end
      end

      * Take the gain at 25, 50 and 75% by central differences
      let g1 = (grid[base+2] - grid[base])/0.105
      let g2 = (grid[base+3] - grid[base+1])/0.105
      let g3 = (grid[base+4] - grid[base+2])/0.105
      let glow = g1
      let ghigh = g1
      if g2 < glow
        let glow = g2
      end
      if g3 < glow
        let glow = g3
      end
      if g2 > ghigh
        let ghigh = g2
      end
      if g3 > ghigh
        let ghigh = g3
      end
      let ratio = glow/ghigh
      let ratios[band] = ratio
      if ratio < ratio_min
        let ratio_min = ratio
        let ratio_band = band
      end
      let band = band + 1
    end

    * Pick the band nearest 3.0 GHz at mid window, as the band search does
    let chosen = -1
    let distance = 1e3
    let band = 0
    while band < 8
      if abs(grid[5*band+2] - 3.0) < distance
        let distance = abs(grid[5*band+2] - 3.0)
        let chosen = band
      end
      let band = band + 1
    end
    let base = 5*chosen
    let vc = 0
    let point = 0
    while point < 4
      let flo = grid[base+point]
      let fhi = grid[base+point+1]
      if flo <= 3.0 & fhi > 3.0
        let vc = vlist[point] + (3.0 - flo)/(fhi - flo)*(vlist[point+1] - vlist[point])
        let lock_found = 1
      end
      let point = point + 1
    end
    let {$table}_fmin = fmin
    let {$table}_fmax = fmax
    let {$table}_overlap = overlap_min
    let {$table}_ratio = ratio_min
    let {$table}_ratio_band = ratio_band
    let {$table}_ratios = ratios
    let {$table}_band = chosen
    let {$table}_vc = vc
    let {$table}_kvco = (grid[base+3] - grid[base+1])/0.105
  end
  let {$table}_found = lock_found
end

* Check the known answers of the count and the tables
let kclk_counted = count_known[0]
let kstop_counted = count_known[1]
let kgarble_counted = count_known[2]
let kclk_freq = count_known[3]
echo known count: kclk $&kclk_counted at $&kclk_freq GHz with kstop $&kstop_counted and kgarble $&kgarble_counted
let known_ok = kclk_counted eq 1 & kstop_counted eq 0 & kgarble_counted eq 0
let known_ok = known_ok & abs(kclk_freq/3.154574132 - 1) lt 1e-5
let known_ok = known_ok & tab_a_ok eq 1 & tab_b_ok eq 1 & tab_swap_ok eq 0 & tab_zero_ok eq 0
let known_ok = known_ok & tab_high_ok eq 1 & tab_high_found eq 0 & tab_a_found eq 1 & tab_b_found eq 1
let passed = 0
if known_ok > 0.5
  let passed = 1
end
if passed = 0
  echo error: the count or a table check misread its known answer
  quit 1
end
echo known tab_a: $&tab_a_fmin to $&tab_a_fmax GHz with overlap $&tab_a_overlap % and gain ratio $&tab_a_ratio in band $&tab_a_ratio_band
echo known tab_a: band $&tab_a_band at $&tab_a_vc V and $&tab_a_kvco GHz/V
echo known tab_b: $&tab_b_fmin to $&tab_b_fmax GHz with overlap $&tab_b_overlap % and gain ratio $&tab_b_ratio in band $&tab_b_ratio_band
echo known tab_b: band $&tab_b_band at $&tab_b_vc V and $&tab_b_kvco GHz/V
let known_ok = abs(tab_a_fmin - 1.586995420) lt 1e-6 & abs(tab_a_fmax - 5.525) lt 1e-6
let known_ok = known_ok & abs(tab_a_overlap - 13.54925776) lt 1e-5 & abs(tab_a_ratio - 0.6) lt 1e-6
let known_ok = known_ok & tab_a_ratio_band eq 1 & tab_a_band eq 3 & abs(tab_a_vc - 0.3092458678) lt 1e-6
let known_ok = known_ok & abs(tab_a_kvco - 6.1952) lt 1e-5
let known_ok = known_ok & abs(tab_b_fmin - 1.507645649) lt 1e-6 & abs(tab_b_fmax - 5.525) lt 1e-6
let known_ok = known_ok & abs(tab_b_overlap - 18.83437969) lt 1e-5 & abs(tab_b_ratio - 0.6) lt 1e-6
let known_ok = known_ok & tab_b_ratio_band eq 6 & tab_b_band eq 4 & abs(tab_b_vc - 0.3490756145) lt 1e-6
let known_ok = known_ok & abs(tab_b_kvco - 5.7243648) lt 1e-5
let passed = 0
if known_ok > 0.5
  let passed = 1
end
if passed = 0
  echo error: a table measurement misread its known answer
  quit 1
end

* Report range, gain and lock point
let passed = 0
if ring_ok > 0.5
  let passed = 1
end
if passed = 0
  echo error: the band table has a missing point or is out of order
  quit 1
end
let passed = 0
if ring_found > 0.5
  let passed = 1
end
if passed = 0
  echo error: the band nearest 3.0 GHz does not reach it inside the window
  quit 1
end
let fmin_ghz = ring_fmin
let fmax_ghz = ring_fmax
let overlap_min_pct = ring_overlap
let gain_ratio_min = ring_ratio
let gain_ratio_band = ring_ratio_band
let lock_band = ring_band
let lock_vc = ring_vc
let lock_pos_pct = 100*(lock_vc - 0.22)/0.21
let kvco_ghz_per_v = ring_kvco
echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo overlap_min_pct = $&overlap_min_pct
echo gain_ratio_min = $&gain_ratio_min
echo gain_ratio_band = $&gain_ratio_band
echo lock_band = $&lock_band
echo lock_pos_pct = $&lock_pos_pct
echo kvco_ghz_per_v = $&kvco_ghz_per_v
let band = 0
while band < 8
  let ratio = ring_ratios[band]
  echo gain ratio of band $&band: $&ratio
  let band = band + 1
end

* Report rail current and header headroom
let ivreg_min_ma = vecmin(current_grid)
let ivreg_max_ma = vecmax(current_grid)
let headroom_min_mv = vecmin(headroom_grid)
let vhigh_b0_v = vhigh_grid[4]
let vhigh_b7_v = vhigh_grid[39]
let headroom_b0_mv = headroom_grid[4]
let headroom_b7_mv = headroom_grid[39]
echo ivreg_min_ma = $&ivreg_min_ma
echo ivreg_max_ma = $&ivreg_max_ma
echo vhigh_b0_v = $&vhigh_b0_v
echo vhigh_b7_v = $&vhigh_b7_v
echo headroom_b0_mv = $&headroom_b0_mv
echo headroom_b7_mv = $&headroom_b7_mv
echo headroom_min_mv = $&headroom_min_mv

* Run at the 3.0 GHz point
let bit0 = lock_band - 2*floor(lock_band/2)
let bit1 = floor(lock_band/2) - 2*floor(lock_band/4)
let bit2 = floor(lock_band/4)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam p1 = $&lock_vc
alterparam p2 = $&lock_vc
alterparam p3 = $&lock_vc
alterparam p4 = $&lock_vc
alterparam p5 = $&lock_vc
alterparam tcount = 1
alterparam tedge = 0
reset
option reltol=1e-4
echo run band $&lock_band at $&lock_vc V
tran 1p 4.5n 0 1p
let tend = time[length(time)-1]
if tend < 4.5n*(1-1e-6)
  echo error: the 3.0 GHz run stopped at $&tend s
  quit 1
end

* Take each node against its complement, and the known sets
let ring0 = v(n0) - v(n4)
let ring1 = v(n1) - v(n5)
let ring2 = v(n2) - v(n6)
let ring3 = v(n3) - v(n7)
let ring4 = v(n4) - v(n0)
let ring5 = v(n5) - v(n1)
let ring6 = v(n6) - v(n2)
let ring7 = v(n7) - v(n3)
let ka0 = v(kp0)
let ka1 = v(kp1)
let ka2 = v(kp2a)
let ka3 = v(kp3)
let ka4 = v(kp4)
let ka5 = v(kp5a)
let ka6 = v(kp6)
let ka7 = v(kp7)
let kb0 = v(kp0)
let kb1 = v(kp1)
let kb2 = v(kp2b)
let kb3 = v(kp3)
let kb4 = v(kp4)
let kb5 = v(kp5b)
let kb6 = v(kp6)
let kb7 = v(kp7)
let kd0 = v(kse) - 0.2
let ring_spaced = 1
let ka_spaced = 1
let kb_spaced = 1
let kd_spaced = 0

* Average each node's delay from node 0 over three cycles
foreach set ring ka kb kd
  let tr = vector(4)
  let cycle = 0
  while cycle < 4
    let edge = -1
    let nth = cycle + 1
    meas tran edge when {$set}0=0 rise=$&nth from=2n
    if edge < 2n
      echo error: no rising edge of $set node 0
      quit 1
    end
    let tr[cycle] = edge
    let cycle = cycle + 1
  end
  let period = (tr[3] - tr[0])/3
  let t0 = tr[0]
  let tf = -1
  meas tran tf when {$set}0=0 fall=1 from=$&t0
  if tf <= t0 | tf >= tr[1]
    echo error: no falling edge of $set node 0
    quit 1
  end
  let {$set}_duty = 100*(tf - t0)/(tr[1] - t0)
  let {$set}_period = period
  let {$set}_first = t0
  let {$set}_last = tr[3]
  let worst = 0
  let wanted = {$set}_spaced
  if wanted > 0
    foreach node 1 2 3 4 5 6 7
      let delay = 0
      let cycle = 0
      while cycle < 3
        let edge = -1
        let tw = tr[cycle]
        meas tran edge when {$set}{$node}=0 rise=1 from=$&tw
        if edge <= tw | edge >= tr[cycle+1]
          echo error: no rising edge of $set node $node
          quit 1
        end
        let delay = delay + (edge - tw)/3
        let cycle = cycle + 1
      end
      let miss = abs(delay - $node*period/8)
      if miss > worst
        let worst = miss
      end
    end
    let {$set}_spacing = 1e12*worst
  end
end

* Take single-ended edges and duty at mid-swing
foreach node n0 kse
  let vtop = -1
  let vbottom = 1
  meas tran vtop max v($node) from=$&ring_first to=$&ring_last
  meas tran vbottom min v($node) from=$&ring_first to=$&ring_last
  if vtop <= vbottom + 0.1
    echo error: $node does not swing
    quit 1
  end
  let level = (vtop + vbottom)/2
  let lo = vbottom + 0.2*(vtop - vbottom)
  let hi = vbottom + 0.8*(vtop - vbottom)
  let tr = -1
  let tf = -1
  let tr2 = -1
  let rise = -1
  let fall = -1
  meas tran tr when v($node)=$&level rise=1 from=$&ring_first
  meas tran tf when v($node)=$&level fall=1 from=$&tr
  meas tran tr2 when v($node)=$&level rise=1 from=$&tf
  let tw = tr - ring_period/4
  meas tran rise trig v($node) val=$&lo rise=1 td=$&tw targ v($node) val=$&hi rise=1 td=$&tw
  let tw = tf - ring_period/4
  meas tran fall trig v($node) val=$&hi fall=1 td=$&tw targ v($node) val=$&lo fall=1 td=$&tw
  if tr < ring_first | tf <= tr | tr2 <= tf | rise <= 0 | fall <= 0
    echo error: an edge of $node was not found
    quit 1
  end
  let {$node}_duty = 100*(tf - tr)/(tr2 - tr)
  let {$node}_rise = 1e12*rise
  let {$node}_fall = 1e12*fall
end

* Check the known answers of the edges
echo known spacing: $&ka_spacing and $&kb_spacing ps with duty $&kd_duty and $&kse_duty %
echo known edges: rise $&kse_rise ps and fall $&kse_fall ps
let known_ok = abs(ka_spacing - 1.5) lt 0.01 & abs(kb_spacing - 1.5) lt 0.01
let known_ok = known_ok & abs(kd_duty - 48.8959) lt 0.01 & abs(kse_duty - 48.8959) lt 0.01
let known_ok = known_ok & abs(kse_rise - 12) lt 0.05 & abs(kse_fall - 18) lt 0.05
let passed = 0
if known_ok > 0.5
  let passed = 1
end
if passed = 0
  echo error: an edge measurement misread its known answer
  quit 1
end

* Report spacing, duty and current at the 3.0 GHz point
let iavg = 1
let vhavg = -1
meas tran iavg avg i(vreg) from=$&ring_first to=$&ring_last
meas tran vhavg avg v(xdut.vhigh) from=$&ring_first to=$&ring_last
if iavg >= 0 | vhavg <= 0
  echo error: no rail current or level at the 3.0 GHz point
  quit 1
end
let f_lock_ghz = 1e-9/ring_period
let spacing_err_ps = ring_spacing
let duty_n0_pct = ring_duty
let duty_n0_single_pct = n0_duty
let rise_n0_ps = n0_rise
let fall_n0_ps = n0_fall
let ivreg_ma = -1e3*iavg
let vhigh_lock_v = vhavg
echo f_lock_ghz = $&f_lock_ghz
echo spacing_err_ps = $&spacing_err_ps
echo duty_n0_pct = $&duty_n0_pct
echo duty_n0_single_pct = $&duty_n0_single_pct
echo rise_n0_ps = $&rise_n0_ps
echo fall_n0_ps = $&fall_n0_ps
echo ivreg_ma = $&ivreg_ma
echo vhigh_lock_v = $&vhigh_lock_v
destroy all

* Start from the latch: held 1 ns, reset pulsed until 2 ns
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 1
alterparam p1 = 0.325
alterparam p2 = 0.325
alterparam p3 = 0.325
alterparam p4 = 0.325
alterparam p5 = 0.325
alterparam rst0 = 0
alterparam trise = 1n
alterparam tfall = 2n
alterparam tedge = 1
reset
option reltol=1e-3
echo run latch and reset
tran 2p 5n 0 2p
let tend = time[length(time)-1]
if tend < 5n*(1-1e-6)
  echo error: the latch run stopped at $&tend s
  quit 1
end
let sig = v(n0) - v(n4)
let top = -1
let bottom = 1
let high = -1
meas tran top max sig from=0.2n to=1n
meas tran bottom min sig from=0.2n to=1n
meas tran high min v(n1) from=0.2n to=1n
if top < bottom | high < 0
  echo error: no levels read before reset
  quit 1
end
let latch_without_reset = 0
if top - bottom < 0.05 & high > 0.2
  let latch_without_reset = 1
end
let t1 = -1
let t2 = -1
let tl = -1
meas tran t1 when sig=0 rise=1 from=3n to=5n
meas tran t2 when sig=0 rise=2 from=3n to=5n
meas tran tl when sig=0 rise=last from=3n to=5n
if t1 < 3n | t2 <= t1 | tl < t2
  echo error: no cycles after reset from the latch
  quit 1
end
let cycles = (tl - t1)/(t2 - t1)
let start_latched_ok = 0
if abs(cycles - floor(cycles + 0.5)) < 0.2 & 5n - tl < 1.5*(t2 - t1) & cycles > 1.5
  let start_latched_ok = 1
end
echo latch_without_reset = $&latch_without_reset
echo start_latched_ok = $&start_latched_ok
destroy all

* Start with vreg ramping from 0 V in 10 ns, reset released at 12 ns
alterparam rst0 = 1
alterparam trise = 10p
alterparam tfall = 12n
alterparam vr0 = 0
alterparam tramp = 10n
reset
option reltol=1e-3
echo run vreg ramp
tran 2p 18n 0 2p uic
let tend = time[length(time)-1]
if tend < 18n*(1-1e-6)
  echo error: the ramp run stopped at $&tend s
  quit 1
end
let sig = v(n0) - v(n4)
let t1 = -1
let t2 = -1
let tl = -1
meas tran t1 when sig=0 rise=1 from=14n to=18n
meas tran t2 when sig=0 rise=2 from=14n to=18n
meas tran tl when sig=0 rise=last from=14n to=18n
if t1 < 14n | t2 <= t1 | tl < t2
  echo error: no cycles after the ramp
  quit 1
end
let cycles = (tl - t1)/(t2 - t1)
let start_ramp_ok = 0
if abs(cycles - floor(cycles + 0.5)) < 0.2 & 18n - tl < 1.5*(t2 - t1) & cycles > 1.5
  let start_ramp_ok = 1
end
let f_ramp_ghz = floor(cycles + 0.5)/(tl - t1)/1e9
echo start_ramp_ok = $&start_ramp_ok
echo f_ramp_ghz = $&f_ramp_ghz
rusage
.endc

.end
