* Ideal comparators for the tb_vcomp known answers
* Thresholds are 0.78 and 0.41 of vreg, which gives 0.429 and 0.2255 V at
* 0.55 V, and the supply draws 1 uA, vreg 0.5 uA.
.subckt vcomp vctrl vc_hi vc_lo vreg vdd vss
Bhi vc_hi vss v = v(vdd) / (1 + exp(-(v(vctrl) - 0.78 * v(vreg)) / 1e-4))
Blo vc_lo vss v = v(vdd) / (1 + exp((v(vctrl) - 0.41 * v(vreg)) / 1e-4))
Rsup vdd vss 700k
Rref vreg vss 1.1meg
.ends vcomp
