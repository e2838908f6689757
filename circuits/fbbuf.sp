* Feedback clock buffer

.subckt fbbuf in out vdd vss

* Take div2's complement, so the detector's fb net carries no added load
Np1 a in vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: the gate that tb_div hangs on fbb, about 0.12 fF on the 1-fin fbb driver
Nn1 a in vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Taper up to the route
Np2 b a vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: fan-out of four
Nn2 b a vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: as above
Np3 out b vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: drives 100 um of route and the logic's clock root
Nn3 out b vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: as above

* Add wire loads
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends fbbuf
