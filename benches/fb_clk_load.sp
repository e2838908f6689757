* Feedback clock load of the logic

* 100 um of clock route in five sections of the ASAP7 flow platform's clock wire
* (setRC.tcl: 51.4 Ohm and 0.145 fF a um), with the logic's clock-tree root, a
* buffer of the kit's cells with a 2-fin input, at its far end
.subckt fb_clk_load port root vdd vss
R1 port r1 1028
C1 r1 vss {2.89f*wire_scale}
R2 r1 r2 1028
C2 r2 vss {2.89f*wire_scale}
R3 r2 r3 1028
C3 r3 vss {2.89f*wire_scale}
R4 r3 r4 1028
C4 r4 vss {2.89f*wire_scale}
R5 r4 root 1028
C5 root vss {2.89f*wire_scale}
Np q root vdd vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nn q root vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Cw_q q vss {0.15f*wire_scale}
.ends fb_clk_load
