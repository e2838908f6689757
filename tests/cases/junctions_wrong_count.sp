* Junction areas, drain left at the old fin count
.subckt wrong in out vdd vss
Nwrong out in vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={2*fin_area} psej={4*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
.ends wrong
