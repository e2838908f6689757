Ring regulator bench with the ring's own load

* Ramp the supply through its source resistance, with AC 1 for the rejection
Vsup vsup 0 dc {vdd} ac 1 pwl(0 0 10n {vdd})
Rsup vsup vdd 0.5

* Hold fast high for 64 reference cycles, as the logic does
Vfast fast_src 0 dc 0 pwl(0 0 10n {vdd} 256n {vdd} 256.02n 0)
Rfast fast_src fast 200

Xdut vreg fast vdd 0 ldo

* Load with the ring's Norton equivalent: current at 0.55 V and slope resistance.
* Measured from 24 ns transients of circuits/ring.sp (md5 f0351ddc) with its
* output and divider buffers, vctrl 0.325 V, band 3, vreg stepped 0.50, 0.53,
* 0.55 and 0.57 V from a source, current averaged over the last 3 ns of each
* step, slope taken from 0.53 to 0.57 V (build/work/ldo/ringiv2). Cbias holds
* the ring's bias divider over such short steps, so the slope is the one seen
* above about 1 MHz.
*   tt: 0.5425 mA, 1979 Ohm   ss: 0.4741 mA, 1879 Ohm   ff: 0.6633 mA, 1777 Ohm
* The corner is told by res_scale, which is 1.2 only at ss and 0.8 only at ff.
.param ring_i = {res_scale > 1.1 ? 0.4741e-3 : (res_scale < 0.9 ? 0.6633e-3 : 0.5425e-3)}
.param ring_r = {res_scale > 1.1 ? 1879 : (res_scale < 0.9 ? 1777 : 1979)}
.param ring_src = {ring_i - 0.55/ring_r}

* The load sweep and the transient lift Rring and use Iring alone. In the
* transient the ring is held in reset (0.05 mA, rising with the supply) until
* 2.4 us, after the 512 settling cycles, and then draws its current at 0.55 V
* as a step.
Vil vreg vl 0
Iring vl 0 dc {ring_src} pwl(0 0 10n 0.05e-3 2.4u 0.05e-3 2.401u {ring_i})
Rring vl 0 {ring_r}

.options method=trap klu=0 sparse

.control
set num_threads=1

* Find the operating point with the ring load
echo "running operating point"
op
let vreg_v = v(vreg)
let iload_ma = i(Vil)*1e3
let iq_ua = (-i(Vsup)-i(Vil))*1e6
let vsup_v = v(vsup)
let norton_r = @rring[resistance]
let norton_i = @iring[dc]
set vnom = "$&vreg_v"
set vcorner = "$&vsup_v"
set rnorton = "$&norton_r"
set inorton = "$&norton_i"
echo "vreg_v = $&vreg_v"
echo "iload_ma = $&iload_ma"
echo "iq_ua = $&iq_ua"

* Measure the supply rejection
echo "running supply rejection"
ac dec 20 100k 1g
meas ac vdd_1m find vdb(vdd) at=1e6
meas ac vdd_10m find vdb(vdd) at=10e6
meas ac vdd_100m find vdb(vdd) at=100e6
meas ac reg_1m find vdb(vreg) at=1e6
meas ac reg_10m find vdb(vreg) at=10e6
meas ac reg_100m find vdb(vreg) at=100e6
let gain_db = vdb(vreg) - vdb(vdd)
meas ac gain_peak max gain_db from=100e3 to=1e9
let psrr_1mhz_db = vdd_1m - reg_1m
let psrr_10mhz_db = vdd_10m - reg_10m
let psrr_100mhz_db = vdd_100m - reg_100m
let psrr_min_db = -gain_peak
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "psrr_100mhz_db = $&psrr_100mhz_db"
echo "psrr_min_db = $&psrr_min_db"

* Measure the output noise density. The ASAP7 cards carry no noise
* parameters, so the flicker part comes from the BSIM-CMG defaults. meas does
* not read noise plots, so the grid is indexed and its frequencies checked.
echo "running output noise"
noise v(vreg) Vsup dec 10 10k 1g
setplot noise1
let grid = frequency
let density = onoise_spectrum
let noise_grid_ok = (abs(grid[20]/1e6-1) lt 1e-6) * (abs(grid[30]/1e7-1) lt 1e-6) * (abs(grid[40]/1e8-1) lt 1e-6)
echo "noise_grid_ok = $&noise_grid_ok"
if noise_grid_ok eq 0
  echo "Error: the noise grid misses 1, 10 or 100 MHz"
end
let noise_1mhz_nv = density[20]*1e9
let noise_10mhz_nv = density[30]*1e9
let noise_100mhz_nv = density[40]*1e9
echo "noise density in nV/rtHz, flicker from the BSIM-CMG defaults"
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_10mhz_nv = $&noise_10mhz_nv"
echo "noise_100mhz_nv = $&noise_100mhz_nv"
setplot op1

* Sweep the supply with the ring load
echo "running supply sweep"
alter Vsup dc=0.665
op
let vtmp = v(vreg)
set vlow = "$&vtmp"
alter Vsup dc=0.735
op
let vtmp = v(vreg)
set vhigh = "$&vtmp"
let vreg_line_pct = ($vhigh - $vlow)/$vnom*100
echo "vreg_665_v = $vlow"
echo "vreg_735_v = $vhigh"
echo "vreg_line_pct = $&vreg_line_pct"

* Sweep a plain current load at the corner supply
echo "running load sweep"
alter Vsup dc=$vcorner
alter Rring = 1e12
alter Iring dc=0.05e-3
op
let vtmp = v(vreg)
set vlight = "$&vtmp"
alter Iring dc=0.2e-3
op
let vtmp = v(vreg)
set vlow_load = "$&vtmp"
alter Iring dc=1e-3
op
let vtmp = v(vreg)
set vhigh_load = "$&vtmp"
echo "vreg_0p05ma_v = $vlight"
echo "vreg_0p2ma_v = $vlow_load"
echo "vreg_1ma_v = $vhigh_load"

* Check the dropout with 1 mA at the low end of the supply
echo "running dropout check"
alter Vsup dc=0.665
op
let dropout_vreg_v = v(vreg)
echo "dropout_vreg_v = $&dropout_vreg_v"
alter Vsup dc=$vcorner

* Start from reset, then release the ring as a load step. The load's DC value
* is cleared first, because the transient's first point is an operating point
* at zero supply, where a DC sink would drive vreg below ground.
echo "running start-up transient"
alter Iring dc=0
tran 0.1n 3.2u 0 0.5n
let tlast = time[length(time)-1]
let sim_complete = tlast ge 3.1999e-6
echo "sim_complete = $&sim_complete"
if sim_complete eq 0
  echo "Error: the transient stopped at $&tlast s"
end

* Measure settling against the operating point at the reset load
let outside = (abs(v(vreg)-$vlight) gt 0.01*$vlight) * (time lt 2.39e-6)
let vreg_settle_ns = vecmax(outside*time)*1e9
meas tran v2us find v(vreg) at=2u
let vreg_at_2us_err_pct = (v2us-$vlight)/$vlight*100
meas tran vstart_max max v(vreg) from=0 to=2.39u
let start_overshoot_mv = (vstart_max-$vlight)*1e3
echo "vreg_settle_ns = $&vreg_settle_ns"
echo "vreg_at_2us_err_pct = $&vreg_at_2us_err_pct"
echo "start_overshoot_mv = $&start_overshoot_mv"

* Measure the ring release
meas tran vpre avg v(vreg) from=2.3u to=2.4u
meas tran vdip min v(vreg) from=2.4u to=3.2u
meas tran vend avg v(vreg) from=3.1u to=3.2u
let release_dip_mv = (vpre-vdip)*1e3
let release_shift_mv = (vend-vpre)*1e3
echo "release_dip_mv = $&release_dip_mv"
echo "release_shift_mv = $&release_shift_mv"

* Sweep temperature at the operating point, last because it changes the circuit
echo "running temperature sweep"
alter Rring = $rnorton
alter Iring dc=$inorton
option temp=-20
op
let vtmp = v(vreg)
set vcold = "$&vtmp"
option temp=105
op
let vtmp = v(vreg)
set vhot = "$&vtmp"
let vmax = $vnom
let vmin = $vnom
if $vcold gt vmax
  let vmax = $vcold
end
if $vhot gt vmax
  let vmax = $vhot
end
if $vcold lt vmin
  let vmin = $vcold
end
if $vhot lt vmin
  let vmin = $vhot
end
let vreg_temp_pct = (vmax-vmin)/$vnom*100
echo "vreg_m20c_v = $vcold"
echo "vreg_105c_v = $vhot"
echo "vreg_temp_pct = $&vreg_temp_pct"
.endc

.end
