* Loop filter netlist with values unlike the product's, for tests/test_filter_passives.py
.subckt other a b vss
Rz a b {1k*res_scale} $ another cell's Rz, which the reader must not take
.ends other

.subckt lf vctrl preset p25 p75 vdd vss
Rz vctrl nz {3.3k*res_scale} $ series resistor
C1 nz vss {10p*cap_scale}
C2 vctrl vss {2.2p*cap_scale}
Cw_nz nz vss {0.15f*wire_scale}
.ends lf
