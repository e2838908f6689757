* Divider clock buffer

.subckt divbuf in out vdd vss

* Couple and self-bias
Cc in a {1.5f*cap_scale}                          $ 1.5 fF: a keeps most of the ring swing, the ring sees 0.27 to 0.34 fF
Rb a b {2meg*res_scale}                           $ 2 MOhm: bias time constant near 4 ns, over ten times the longest half period
Np1 b a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: smallest ring load, bias 0.32 to 0.36 V
Nn1 b a vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Restore to full swing
* The second stage is skewed low so that c rests low and clk high at the operating point.
* Without it the counter has no DC solution, because its clock would sit at mid-rail.
Np2 c b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: its edge feeds the inactive clock edge only
Nn2 c b vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 3 fins: c rests near 30 mV at the operating point, fast edge for the rising clock
Np3 out c vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: drives the 20 fins of TSPC clock gates
Nn3 out c vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: as above

* Add wire loads
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends divbuf

* The seven ring nodes without a divider each get this copy of every divbuf device and wire
* load, with out left open, so that every ring node sees the same load.
.subckt divbuf_dummy in vdd vss

* Couple and self-bias
Cc in a {1.5f*cap_scale}                          $ same as divbuf
Rb a b {2meg*res_scale}                           $ same as divbuf
Np1 b a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ same as divbuf
Nn1 b a vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ same as divbuf

* Copy the later stages for the same Miller load on a
Np2 c b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ same as divbuf
Nn2 c b vss vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ same as divbuf
Np3 out c vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ same as divbuf, output unloaded
Nn3 out c vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ same as divbuf, output unloaded

* Add wire loads
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_c c vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends divbuf_dummy
