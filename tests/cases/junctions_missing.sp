* Junction areas, psej left out
.subckt missing in out vdd vss
Nmissing out in vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} pdej={2*fin_edge+end_edge}
.ends missing
