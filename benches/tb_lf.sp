* tb_lf loop filter and preset testbench

* Relax vntol and raise gmin, because the operating point at FF and
* -20 C ends in NaN node voltages with the defaults.
.options method=trap itl1=500 vntol=1e-5 gmin=1e-11

* supplies and controls, edges through 200 Ohm
Vdd vdd 0 {vdd}
Vpre presrc 0 pwl(0 0 5n 0 5.02n {vdd})
Rpre presrc preset 200
Vhi hi 0 {vdd}
Rhi hi on 200
Rlo 0 off 200

* preset to 50% from vctrl = 0, loaded by a stand-in for the ring's tuning input
Xset vset preset off off vdd 0 lf
Nring_in vtail vset 0 0 nmos_lvt l=40n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_edge+end_edge} pdej={160*fin_edge+end_edge}
Vtail vtail 0 0.1
Rset vset vbias 10meg
.ic v(vset)=0 v(xset.nz)=0

* preset held at 25% and 75%
X25 v25 on on off vdd 0 lf
X75 v75 on off on vdd 0 lf

* switch off with vctrl forced, for leakage
Vlk vlk 0 0.2
Vsense vlk vleak 0
Xleak vleak off off off vdd 0 lf

* small-signal impedance with the switch off
Iac 0 vac dc 0 ac 1
Rbias vac vbias 10meg
Vbias vbias 0 0.325
Xac vac off off off vdd 0 lf

.control
set num_threads=1

* leakage at both ends of the window
dc vlk 0.2 0.45 0.25
let ileak = 1e9 * abs(vsense#branch)
let leak_na = vecmax(ileak)
echo "leakage at 0.20 and 0.45 V: $&ileak nA"
echo "leak_na = $&leak_na"

* impedance at 11 MHz
ac lin 1 11meg 11meg
let zmag = abs(v(vac))
let z_11mhz_ohm = zmag
echo "z_11mhz_ohm = $&z_11mhz_ohm"

* preset transient
tran 1p 1.5u 0 5p
let tend = time[length(time) - 1]
echo "transient reached $&tend s"
meas tran vp50 find v(vset) at=1.5u
meas tran vp25 find v(v25) at=1.5u
meas tran vp75 find v(v75) at=1.5u
let err = abs(v(vset) - vp50)
meas tran tin when err=1m cross=last
let preset_settle_ns = 1e9 * (tin - 5n)
echo "preset_p50_v = $&vp50"
echo "preset_p25_v = $&vp25"
echo "preset_p75_v = $&vp75"
echo "preset_settle_ns = $&preset_settle_ns"
.endc

.end
