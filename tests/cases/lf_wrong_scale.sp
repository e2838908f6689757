* Loop filter netlist whose capacitor follows the resistor's corner scale, for tests/test_filter_passives.py
.subckt lf vctrl preset p25 p75 vdd vss
Rz vctrl nz {4.0k*res_scale}
C1 nz vss {25p*res_scale}
C2 vctrl vss {1.4p*cap_scale}
.ends lf
