* tb_cp charge pump testbench

* Relax the tolerances and raise gmin, because the operating point at FF and
* -20 C ends in NaN node voltages with the defaults.
.options method=trap itl1=500 abstol=1e-10 vntol=1e-5 gmin=1e-11

* supplies, the transient pump on its own source for ivdd
Vdd vdd 0 {vdd}
Vddtr vddtr 0 {vdd}

* DC pumps with vctrl forced, one held pumping up and one pumping down
Vvc vcdc 0 0.325
Vsu vcdc vcu 0
Vsd vcdc vcd 0
Vhi hi 0 {vdd}
Rua hi ua 200
Rub 0 ub 200
Rda 0 da 200
Rdb hi db 200
Vg0 gain0 0 0
Vg1 gain1 0 0
Vg2 gain2 0 {vdd}
Xdcu ua ub da db vcu vdd gain0 gain1 gain2 vdd 0 cp
Xdcd ub ua db da vcd vdd gain0 gain1 gain2 vdd 0 cp

* pump held off by en with UP asserted
Vso vcdc vco 0
Xdcoff ua ub da db vco 0 gain0 gain1 gain2 vdd 0 cp

* transient pump into the loop filter, equal 40 ps UP and DN pulses every reference edge
Vupt upsrc 0 pulse(0 {vdd} 1n 20p 20p 20p 2n)
Vupbt upbsrc 0 pulse({vdd} 0 1n 20p 20p 20p 2n)
Vdnt dnsrc 0 pulse(0 {vdd} 1n 20p 20p 20p 2n)
Vdnbt dnbsrc 0 pulse({vdd} 0 1n 20p 20p 20p 2n)
Rupt upsrc upt 200
Rupbt upbsrc upbt 200
Rdnt dnsrc dnt 200
Rdnbt dnbsrc dnbt 200
Xtr upt upbt dnt dnbt vcp vdd 0 0 vdd vddtr 0 cp
Vsense vcp vctrl 0
Xlf vctrl 0 0 0 vdd 0 lf
.ic v(vctrl)=0.325 v(xlf.nz)=0.325

* define vctrl for the DC sweeps, nA at most in the transient
Vhold vhold 0 0.325
Rhold vhold vctrl 10meg

.control
set num_threads=1
let vd = @vdd[dc]

* sweep vctrl for each code setting
* codes: mid (gain 4), gain 0, gain 7
set worst = 0
foreach code 0 1 2
  alter vg0 dc = 0
  alter vg1 dc = 0
  alter vg2 dc = $&vd
  if $code = 1
    alter vg2 dc = 0
  end
  if $code = 2
    alter vg0 dc = $&vd
    alter vg1 dc = $&vd
  end
  dc vvc 0.2 0.45 0.025
  let iu = -1e6 * vsu#branch
  let id = 1e6 * vsd#branch
  let mism = 200 * abs(iu - id) / (iu + id)
  let mm = vecmax(mism)
  let iumid = iu[5]
  let idmid = id[5]
  let imid = 0.5 * (iumid + idmid)
  echo "code $code: iup $&iumid uA, idn $&idmid uA, mismatch $&mm %"
  if mm > $worst
    set worst = "$&mm"
  end
  set icode$code = "$&imid"
  if $code = 0
    set iup0 = "$&iumid"
    set idn0 = "$&idmid"
    let ioff = 1e9 * abs(vso#branch)
    let ioffmax = vecmax(ioff)
    set ienoff = "$&ioffmax"
  end
end
echo "iup_ua = $iup0"
echo "idn_ua = $idn0"
echo "mismatch_max_pct = $worst"
echo "ien_off_na = $ienoff"
echo "i_gain0_ua = $icode1"
echo "i_gain7_ua = $icode2"

* transient into the filter, steady state after ten comparisons
tran 1p 25n 0 1p
let tend = time[length(time) - 1]
echo "transient reached $&tend s"
meas tran qcmp integ i(vsense) from=20.5n to=22.5n
meas tran vhigh max v(vctrl) from=20.5n to=24.5n
meas tran vlow min v(vctrl) from=20.5n to=24.5n
meas tran isup avg i(vddtr) from=20.5n to=24.5n
let qnet_fc = 1e15 * qcmp
let ripple_mv = 1e3 * (vhigh - vlow)
let ivdd_ua = -1e6 * isup
echo "qnet_fc = $&qnet_fc"
echo "ripple_mv = $&ripple_mv"
echo "ivdd_ua = $&ivdd_ua"
.endc

.end
