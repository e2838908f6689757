* Block with a FinFET that has no fin count

.subckt bad in out vdd vss
Nn out in vss vss nmos_lvt l=20n $ no nfin
Cw_out out vss {0.15f*wire_scale}
.ends bad
