* Junction areas, good lines
.subckt good in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: asej={1*fin_area}
Nn out in vss vss nmos_slvt l=20n nfin=12
+ asej={12*fin_area} adej={12*fin_area}
+ psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Nk out vdd vss vss nmos_lvt l=30n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge}
Cw_out out vss {0.15f*wire_scale}
.ends good
