* Quadrature output buffer

.subckt obuf in out vdd vss

* Couple and self-bias
Cc in x {10f*cap_scale}                                  $ 10 fF: twice the first stage's gate, so x keeps about three quarters of the ring swing
Rfb x n1 {200k*res_scale}                                $ 200 kOhm: keeps the 2 ns bias time constant with the larger Cc
Nn1 n1 x vss vss nmos_lvt l=20n nfin=25 asej={25*fin_area} adej={25*fin_area} psej={25*fin_edge+end_edge} pdej={25*fin_edge+end_edge} $ 25 fins: its threshold offset sets most of the falling-edge spacing error, 10 fins gave 0.86 degrees sigma at ss
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_edge+end_edge} pdej={10*fin_edge+end_edge} $ 10 lvt fins with the 15 slvt fins of Np1s: trip point near VDD/2
Np1s n1 x vdd vdd pmos_slvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge+end_edge} pdej={15*fin_edge+end_edge} $ 15 slvt fins: offset the temperature drift of the lvt fins

* Drive the sampler
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge+end_edge} pdej={20*fin_edge+end_edge} $ 20 fins: with Np2 it sets the duty centring, so it keeps its size beside the larger stage 1
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=38 asej={38*fin_area} adej={38*fin_area} psej={38*fin_edge+end_edge} pdej={38*fin_edge+end_edge} $ 38 fins: centres the duty on the ring's own slow edges over the corners (osc bench)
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
Cc in x {10f*cap_scale}                                  $ same as obuf
Rfb x n1 {200k*res_scale}                                $ same as obuf
Nn1 n1 x vss vss nmos_lvt l=20n nfin=25 asej={25*fin_area} adej={25*fin_area} psej={25*fin_edge+end_edge} pdej={25*fin_edge+end_edge} $ same as obuf
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_edge+end_edge} pdej={10*fin_edge+end_edge} $ same as obuf
Np1s n1 x vdd vdd pmos_slvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_edge+end_edge} pdej={15*fin_edge+end_edge} $ same as obuf

* Copy the later stages for the same Miller load on x
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_edge+end_edge} pdej={20*fin_edge+end_edge} $ same as obuf
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=38 asej={38*fin_area} adej={38*fin_area} psej={38*fin_edge+end_edge} pdej={38*fin_edge+end_edge} $ same as obuf
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=90 asej={90*fin_area} adej={90*fin_area} psej={90*fin_edge+end_edge} pdej={90*fin_edge+end_edge} $ same as obuf, output unloaded
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_edge+end_edge} pdej={100*fin_edge+end_edge} $ same as obuf, output unloaded

* Add wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
.ends obuf_dummy
