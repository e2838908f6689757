* Quadrature output buffer

.subckt obuf in out vdd vss

* Couple and self-bias
Cc in x {2f*cap_scale}                                   $ 2 fF: x keeps about three quarters of the ring swing
Rfb x n1 {1meg*res_scale}                                $ 1 MOhm: bias time constant near 3 ns, tilt on x near 20 mV
Nn1 n1 x vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ 5 fins: input load against n1 edge rate
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 lvt fins with the 3 slvt fins of Np1s: trip point near VDD/2
Np1s n1 x vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 slvt fins: offset the temperature drift of the lvt fins

* Drive the sampler
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge+end_edge} pdej={20*fin_edge+end_edge} $ 20 fins: fanout near 4 from stage 1
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ 36 fins: centres the duty on the ring's own slow edges over the corners (osc bench)
Nn3 out n2 vss vss nmos_lvt l=20n nfin=90 asej={90*fin_area} adej={90*fin_area} psej={90*fin_edge+end_edge} pdej={90*fin_edge+end_edge} $ 90 fins: edges under 14 ps into the sampler at ss with wires doubled
Np3 out n2 vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge} $ 100 fins: rise close to the fall

* Add wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends obuf

* Unused ring taps get the same chain without the sampler.
* Stage 3 is kept because its Miller charge on n2 reaches x through stages 2 and 1, and
* leaving it out lowers the input load by 0.14%. The sampler is left out because its
* share of the input load is under 0.1%, and copying it would add about 45 uW a tap.
.subckt obuf_dummy in vdd vss

* Couple and self-bias
Cc in x {2f*cap_scale}                                   $ same as obuf
Rfb x n1 {1meg*res_scale}                                $ same as obuf
Nn1 n1 x vss vss nmos_lvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ same as obuf
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same as obuf
Np1s n1 x vdd vdd pmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ same as obuf

* Copy the later stages for the same Miller load on x
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge+end_edge} pdej={20*fin_edge+end_edge} $ same as obuf
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ same as obuf
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=90 asej={90*fin_area} adej={90*fin_area} psej={90*fin_edge+end_edge} pdej={90*fin_edge+end_edge} $ same as obuf, output unloaded
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge} $ same as obuf, output unloaded

* Add wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
.ends obuf_dummy
