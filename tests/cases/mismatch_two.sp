* Block of two FinFETs

.subckt pair in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins
Np out in vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins
Cw_out out vss {0.15f*wire_scale}
.ends pair
