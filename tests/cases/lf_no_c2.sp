* Loop filter netlist without C2, for tests/test_filter_passives.py
.subckt lf vctrl preset p25 p75 vdd vss
Rz vctrl nz {4.0k*res_scale}
C1 nz vss {25p*cap_scale}
.ends lf
.subckt other a vss
C2 a vss {1.4p*cap_scale} $ outside lf, so lf still has no C2
.ends other
