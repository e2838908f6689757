* SAHEL loop filter and preset
.subckt lf vctrl preset p25 p75 vdd vss

* filter
Rz vctrl nz {4.0k*res_scale} $ with the calibrated pump: 12.7 to 21.8 MHz, at most 1.7 dB over bands and corners (model bench)
C1 nz vss {25p*cap_scale} $ zero near 1.6 MHz at tt, a tenth of the bandwidth
C2 vctrl vss {1.4p*cap_scale} $ pole near 30 MHz, twice the bandwidth, against the reference ripple

* preset ladder, powered only while preset is high
Rtop vdd t75 {3.732k*res_scale}
R75 t75 t50 {0.6075k*res_scale}
R50 t50 t25 {0.6075k*res_scale}
Rbot t25 lb {3.07k*res_scale} $ 80 Ohm below the ideal ratio, taken up by Nlad
Nlad lb preset vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ wide so its corner spread barely moves the taps

* tap switches onto C1
Ns25 t25 s25 nz vss nmos_lvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: about 1 kOhm with 0.3 V of gate drive at ss
Ns50 t50 s50 nz vss nmos_lvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge}
Ns75 t75 s75 nz vss nmos_lvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge}

* tap decode, p25 wins over p75
Nip1 presetb preset vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nip2 presetb preset vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ni251 p25b p25 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ni252 p25b p25 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ni751 p75b p75 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ni752 p75b p75 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd251 x25 presetb vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nd252 s25 p25b x25 vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nd253 s25 presetb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd254 s25 p25b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd751 y75 presetb vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nd752 x75 p75b y75 vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nd753 s75 p25 x75 vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nd754 s75 presetb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd755 s75 p75b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd756 s75 p25 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd501 y50 presetb vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nd502 x50 p25 y50 vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nd503 s50 p75 x50 vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nd504 s50 presetb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd505 s50 p25 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nd506 s50 p75 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}

* wire loads
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_nz nz vss {0.15f*wire_scale}
Cw_t75 t75 vss {0.15f*wire_scale}
Cw_t50 t50 vss {0.15f*wire_scale}
Cw_t25 t25 vss {0.15f*wire_scale}
Cw_lb lb vss {0.15f*wire_scale}
Cw_s25 s25 vss {0.15f*wire_scale}
Cw_s50 s50 vss {0.15f*wire_scale}
Cw_s75 s75 vss {0.15f*wire_scale}
Cw_presetb presetb vss {0.15f*wire_scale}
Cw_p25b p25b vss {0.15f*wire_scale}
Cw_p75b p75b vss {0.15f*wire_scale}
Cw_x25 x25 vss {0.15f*wire_scale}
Cw_x75 x75 vss {0.15f*wire_scale}
Cw_y75 y75 vss {0.15f*wire_scale}
Cw_x50 x50 vss {0.15f*wire_scale}
Cw_y50 y50 vss {0.15f*wire_scale}

.ends lf
