Ring regulator bench

* Supply ramp through the source resistance
Vsup vsup 0 dc {vdd} ac 1 pwl(0 0 10n {vdd})
Rsup vsup vdd 0.5

* Fast start from the logic, high for 64 reference cycles
Vfast fast_src 0 dc 0 pwl(0 0 10n {vdd} 256n {vdd} 256.02n 0)
Rfast fast_src fast 200

Xdut vreg fast vdd 0 ldo

* Ring stand-in. The ring cell is not final, and 4 us of it at 1 ps steps would
* exceed the CPU budget, so a diode-connected NMOS draws 3 mA at 0.55 V with the
* incremental resistance of a ring (V/2I, about 90 Ohm)
Vil vreg vl 0
Nring vl vl 0 0 nmos_lvt l=20n nfin=110

* One milliamp load step from a separate gate source
Vstep step_src 0 dc 0 pwl(0 0 3u 0 3.00002u {vdd} 3.4u {vdd} 3.40002u 0)
Rstep step_src step 200
Nstep vl step 0 0 nmos_lvt l=20n nfin=27

* Current spikes at twice the 3 GHz ring rate from 3.6 us on
Vspike spike_src 0 dc 0 pulse(0 {vdd} 3.6u 15p 15p 40p 166.67p)
Rspike spike_src spike 100
Nspike vl spike 0 0 nmos_lvt l=20n nfin=160

* Extra load for the dropout check, switched on only in the operating points
Vfull full 0 dc 0
Nfull vl full 0 0 nmos_lvt l=20n nfin=110

.options method=trap

.control
set num_threads=1

* Settled operating point
echo "running operating point"
op
let vtmp = v(vreg)
set vnom = "$&vtmp"
let vtmp = v(vsup)
set vsup_corner = "$&vtmp"
let iload_ma = i(Vil)*1e3
let iq_ua = (-i(Vsup)-i(Vil))*1e6
echo "vreg_v = $vnom"
echo "iload_ma = $&iload_ma"
echo "iq_ua = $&iq_ua"

* Supply rejection
echo "running supply rejection"
ac dec 20 100k 1g
meas ac g1m find vdb(vreg) at=1e6
meas ac g10m find vdb(vreg) at=10e6
meas ac g100m find vdb(vreg) at=100e6
let psrr_1mhz_db = -g1m
let psrr_10mhz_db = -g10m
let psrr_100mhz_db = -g100m
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "psrr_100mhz_db = $&psrr_100mhz_db"

* Start-up, load step and spikes
echo "running start-up transient"
tran 0.1n 4u 0 0.5n
let tlast = time[length(time)-1]
let sim_complete = tlast gt 3.99e-6
echo "sim_complete = $&sim_complete"

* Measure settling against the operating point
let vfinal = $vnom
let outside = (abs(v(vreg)-vfinal) gt 0.01*vfinal) * (time lt 2.95e-6)
let vreg_settle_ns = vecmax(outside*time)*1e9
meas tran v2us find v(vreg) at=2u
let vreg_at_2us_err_pct = (v2us-vfinal)/vfinal*100

* Measure the load step
meas tran vpre avg v(vreg) from=2.8u to=2.95u
meas tran vstep_min min v(vreg) from=3u to=3.4u
meas tran vstep_max max v(vreg) from=3.4u to=3.8u
meas tran vstep_end find v(vreg) at=3.39u
let dip = vpre-vstep_min
let bump = vstep_max-vpre
let load_step_mv = dip*1e3
if bump gt dip
  let load_step_mv = bump*1e3
end
let load_reg_mv = (vpre-vstep_end)*1e3

* Measure the spike ripple
meas tran spike_max max v(vreg) from=3.95u to=4u
meas tran spike_min min v(vreg) from=3.95u to=4u
meas tran spike_avg avg v(vreg) from=3.95u to=4u
meas tran spike_iload avg i(Vil) from=3.95u to=4u
let spike_ripple_mv = (spike_max-spike_min)*1e3
let spike_shift_mv = (spike_avg-vpre)*1e3
let spike_iload_ma = spike_iload*1e3

echo "vreg_settle_ns = $&vreg_settle_ns"
echo "vreg_at_2us_err_pct = $&vreg_at_2us_err_pct"
echo "load_step_mv = $&load_step_mv"
echo "load_reg_mv = $&load_reg_mv"
echo "spike_iload_ma = $&spike_iload_ma"
echo "spike_ripple_mv = $&spike_ripple_mv"
echo "spike_shift_mv = $&spike_shift_mv"

* Line regulation
echo "running supply sweep"
alter Vsup dc=0.665
op
let vtmp = v(vreg)
set vlo = "$&vtmp"
alter Vsup dc=0.735
op
let vtmp = v(vreg)
set vhi = "$&vtmp"
let vreg_line_pct = ($vhi - $vlo)/$vnom*100
echo "vreg_665_v = $vlo"
echo "vreg_735_v = $vhi"
echo "vreg_line_pct = $&vreg_line_pct"

* Dropout at the low supply with the full load
echo "running dropout check"
alter Vsup dc=0.665
alter Vfull dc=0.665
op
let iload_full_ma = i(Vil)*1e3
let vtmp = v(vreg)
set vfull = "$&vtmp"
let dropout_err_pct = ($vfull - $vlo)/$vlo*100
echo "iload_full_ma = $&iload_full_ma"
echo "dropout_err_pct = $&dropout_err_pct"

* Temperature drift at this process corner and supply
echo "running temperature sweep"
alter Vfull dc=0
alter Vsup dc=$vsup_corner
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
