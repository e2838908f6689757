* Junction areas, fin count lost
.subckt garbled in out vdd vss
Ngarbled out in vdd vdd pmos_lvt l=20n asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
.ends garbled
