* Final divide by two

.subckt div2 in fb fbb vdd vss

* Make local clocks
Nkp1 ckb in vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: latch gates at up to 900 MHz
Nkn1 ckb in vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nkp2 ck ckb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nkn2 ck ckb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Master latch, open while ck is low
Nmt1 s1 ckb m1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static latch, every edge has a full period
Nmt2 s1 ck m1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nmp1 m2 m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nmn1 m2 m1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nmp2 m3 m2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nmn2 m3 m2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nmt3 m3 ck m1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nmt4 m3 ckb m1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Slave latch, open while ck is high, fed back to the master as the toggle
Nst1 m2 ck s1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: equal N and P passes keep the s1 edges alike
Nst2 m2 ckb s1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsp1 s2 s1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsn1 s2 s1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsp2 s3 s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsn2 s3 s2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nst3 s3 ckb s1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nst4 s3 ck s1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Drive the outputs
Nfp1 fb s1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: drives the detector input, rise and fall delays within about 1.5 ps
Nfn1 fb s1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above
Nfp2 fbb s2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: fbb drives only the 1-fin gate of fbbuf
Nfn2 fbb s2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Add wire loads
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ck ck vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_fbb fbb vss {0.15f*wire_scale}
.ends div2
