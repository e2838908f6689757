* Quadrature ring oscillator

.subckt ring vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg vss

* Starved rail: one current, mirrored into vhigh, feeds every inverter and keeper
Nvi d1 vctrl svi vss nmos_slvt l=40n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: moderate inversion, gm*R near 0.6
Rvi svi vss {1.0k*res_scale} $ 1.0k: 0.36 mA/V into the mirror at tt, sets the tuning range when hot
Nfix d1 vbias sfix vss nmos_slvt l=40n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_edge+end_edge} pdej={22*fin_edge+end_edge} $ 22 fins: the floor current, 56% of the total at mid window
Rfix sfix vss {2k*res_scale} $ 2k: its threshold drift speeds the ring at hot, which cancels the inverters' slowing
Rbias_top vreg vbias {30k*res_scale} $ 0.40 V gate bias from vreg, 5 uA
Rbias_bot vbias vss {80k*res_scale} $ see Rbias_top
Cbias vbias vss {10p*cap_scale} $ pole near 730 kHz keeps supply ripple on vreg out of the floor current
Nmirror d1 d1 vreg vreg pmos_slvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 64 fins: 1.9 mV threshold sigma, d1 leaves the V-I devices 0.15 V
Nheader vhigh d1 vreg vreg pmos_slvt l=40n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_edge+end_edge} pdej={256*fin_edge+end_edge} $ 4 times the mirror: 0.23 to 0.75 mA into the ring over the corners
Cvhigh vhigh vss {2p*cap_scale} $ holds vhigh over a cycle, pole near 370 MHz with the ring's 220 Ohm

* Invert the band bits
Nband_n0 band0_b band0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nband_p0 band0_b band0 vreg vreg pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nband_n1 band1_b band1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nband_p1 band1_b band1 vreg vreg pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nband_n2 band2_b band2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nband_p2 band2_b band2 vreg vreg pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only

* Drive and load node n0
Ninv_n0 n0 n3 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ 96 fins at 75 nm: carries 0.6 mA below 0.39 V, so the header keeps 0.15 V
Ninv_p0 n0 n3 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ 96 fins: same as Ninv_n, both edges from one rail
Nkeep_n0 n0 n4 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: a sixth of the inverter, locks the pair in antiphase
Nkeep_p0 n0 n4 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: matches Nkeep_n
Nrst0 n0 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: idle copy so every node has the same load
Ncap_n0_0 capn0_0 n0 capn0_0 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins per LSB: band 7 about 1.9 times slower than band 0
Nsw_n0_0 capn0_0 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins per LSB: switch RC well under a stage delay
Ncap_p0_0 capp0_0 n0 capp0_0 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ matches Ncap_n so both edges see the same load
Nsw_p0_0 capp0_0 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ matches Nsw_n
Ncap_n1_0 capn1_0 n0 capn1_0 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ 2x the bit 0 device
Nsw_n1_0 capn1_0 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 2x the bit 0 device
Ncap_p1_0 capp1_0 n0 capp1_0 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ 2x the bit 0 device
Nsw_p1_0 capp1_0 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 2x the bit 0 device
Ncap_n2_0 capn2_0 n0 capn2_0 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ 4x the bit 0 device
Nsw_n2_0 capn2_0 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 4x the bit 0 device
Ncap_p2_0 capp2_0 n0 capp2_0 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ 4x the bit 0 device
Nsw_p2_0 capp2_0 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 4x the bit 0 device

* Drive and load node n1
Ninv_n1 n1 n4 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p1 n1 n4 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n1 n1 n5 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p1 n1 n5 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst1 n1 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n0_1 capn0_1 n1 capn0_1 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_1 capn0_1 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_1 capp0_1 n1 capp0_1 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_1 capp0_1 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_1 capn1_1 n1 capn1_1 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_1 capn1_1 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_1 capp1_1 n1 capp1_1 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_1 capp1_1 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_1 capn2_1 n1 capn2_1 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_1 capn2_1 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_1 capp2_1 n1 capp2_1 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_1 capp2_1 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Drive and load node n2
Ninv_n2 n2 n5 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p2 n2 n5 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n2 n2 n6 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p2 n2 n6 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst2 n2 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n0_2 capn0_2 n2 capn0_2 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_2 capn0_2 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_2 capp0_2 n2 capp0_2 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_2 capp0_2 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_2 capn1_2 n2 capn1_2 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_2 capn1_2 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_2 capp1_2 n2 capp1_2 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_2 capp1_2 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_2 capn2_2 n2 capn2_2 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_2 capn2_2 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_2 capp2_2 n2 capp2_2 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_2 capp2_2 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Drive and load node n3
Ninv_n3 n3 n6 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p3 n3 n6 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n3 n3 n7 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p3 n3 n7 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst3 n3 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n0_3 capn0_3 n3 capn0_3 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_3 capn0_3 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_3 capp0_3 n3 capp0_3 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_3 capp0_3 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_3 capn1_3 n3 capn1_3 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_3 capn1_3 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_3 capp1_3 n3 capp1_3 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_3 capp1_3 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_3 capn2_3 n3 capn2_3 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_3 capn2_3 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_3 capp2_3 n3 capp2_3 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_3 capp2_3 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Drive and load node n4
Ninv_n4 n4 n7 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p4 n4 n7 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n4 n4 n0 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p4 n4 n0 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst4 n4 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: pulls n4 to n7 low against Ninv_p in reset
Ncap_n0_4 capn0_4 n4 capn0_4 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_4 capn0_4 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_4 capp0_4 n4 capp0_4 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_4 capp0_4 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_4 capn1_4 n4 capn1_4 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_4 capn1_4 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_4 capp1_4 n4 capp1_4 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_4 capp1_4 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_4 capn2_4 n4 capn2_4 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_4 capn2_4 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_4 capp2_4 n4 capp2_4 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_4 capp2_4 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Drive and load node n5
Ninv_n5 n5 n0 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p5 n5 n0 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n5 n5 n1 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p5 n5 n1 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst5 n5 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n4
Ncap_n0_5 capn0_5 n5 capn0_5 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_5 capn0_5 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_5 capp0_5 n5 capp0_5 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_5 capp0_5 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_5 capn1_5 n5 capn1_5 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_5 capn1_5 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_5 capp1_5 n5 capp1_5 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_5 capp1_5 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_5 capn2_5 n5 capn2_5 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_5 capn2_5 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_5 capp2_5 n5 capp2_5 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_5 capp2_5 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Drive and load node n6
Ninv_n6 n6 n1 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p6 n6 n1 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n6 n6 n2 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p6 n6 n2 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst6 n6 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n4
Ncap_n0_6 capn0_6 n6 capn0_6 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_6 capn0_6 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_6 capp0_6 n6 capp0_6 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_6 capp0_6 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_6 capn1_6 n6 capn1_6 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_6 capn1_6 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_6 capp1_6 n6 capp1_6 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_6 capp1_6 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_6 capn2_6 n6 capn2_6 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_6 capn2_6 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_6 capp2_6 n6 capp2_6 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_6 capp2_6 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Drive and load node n7
Ninv_n7 n7 n2 vss vss nmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Ninv_p7 n7 n2 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n7 n7 n3 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p7 n7 n3 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst7 n7 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n4
Ncap_n0_7 capn0_7 n7 capn0_7 vss nmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_n0_7 capn0_7 band0 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_p0_7 capp0_7 n7 capp0_7 vreg pmos_lvt l=75n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0
Nsw_p0_7 capp0_7 band0_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Ncap_n1_7 capn1_7 n7 capn1_7 vss nmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_n1_7 capn1_7 band1 vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_p1_7 capp1_7 n7 capp1_7 vreg pmos_lvt l=75n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ as node n0
Nsw_p1_7 capp1_7 band1_b vreg vreg pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n2_7 capn2_7 n7 capn2_7 vss nmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_n2_7 capn2_7 band2 vss vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0
Ncap_p2_7 capp2_7 n7 capp2_7 vreg pmos_lvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nsw_p2_7 capp2_7 band2_b vreg vreg pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ as node n0

* Add wire loads
Cw_vhigh vhigh vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_svi svi vss {0.15f*wire_scale}
Cw_sfix sfix vss {0.15f*wire_scale}
Cw_vbias vbias vss {0.15f*wire_scale}
Cw_band0_b band0_b vss {0.15f*wire_scale}
Cw_band1_b band1_b vss {0.15f*wire_scale}
Cw_band2_b band2_b vss {0.15f*wire_scale}
Cw_n0 n0 vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_n5 n5 vss {0.15f*wire_scale}
Cw_n6 n6 vss {0.15f*wire_scale}
Cw_n7 n7 vss {0.15f*wire_scale}
Cw_capn0_0 capn0_0 vss {0.15f*wire_scale}
Cw_capp0_0 capp0_0 vss {0.15f*wire_scale}
Cw_capn1_0 capn1_0 vss {0.15f*wire_scale}
Cw_capp1_0 capp1_0 vss {0.15f*wire_scale}
Cw_capn2_0 capn2_0 vss {0.15f*wire_scale}
Cw_capp2_0 capp2_0 vss {0.15f*wire_scale}
Cw_capn0_1 capn0_1 vss {0.15f*wire_scale}
Cw_capp0_1 capp0_1 vss {0.15f*wire_scale}
Cw_capn1_1 capn1_1 vss {0.15f*wire_scale}
Cw_capp1_1 capp1_1 vss {0.15f*wire_scale}
Cw_capn2_1 capn2_1 vss {0.15f*wire_scale}
Cw_capp2_1 capp2_1 vss {0.15f*wire_scale}
Cw_capn0_2 capn0_2 vss {0.15f*wire_scale}
Cw_capp0_2 capp0_2 vss {0.15f*wire_scale}
Cw_capn1_2 capn1_2 vss {0.15f*wire_scale}
Cw_capp1_2 capp1_2 vss {0.15f*wire_scale}
Cw_capn2_2 capn2_2 vss {0.15f*wire_scale}
Cw_capp2_2 capp2_2 vss {0.15f*wire_scale}
Cw_capn0_3 capn0_3 vss {0.15f*wire_scale}
Cw_capp0_3 capp0_3 vss {0.15f*wire_scale}
Cw_capn1_3 capn1_3 vss {0.15f*wire_scale}
Cw_capp1_3 capp1_3 vss {0.15f*wire_scale}
Cw_capn2_3 capn2_3 vss {0.15f*wire_scale}
Cw_capp2_3 capp2_3 vss {0.15f*wire_scale}
Cw_capn0_4 capn0_4 vss {0.15f*wire_scale}
Cw_capp0_4 capp0_4 vss {0.15f*wire_scale}
Cw_capn1_4 capn1_4 vss {0.15f*wire_scale}
Cw_capp1_4 capp1_4 vss {0.15f*wire_scale}
Cw_capn2_4 capn2_4 vss {0.15f*wire_scale}
Cw_capp2_4 capp2_4 vss {0.15f*wire_scale}
Cw_capn0_5 capn0_5 vss {0.15f*wire_scale}
Cw_capp0_5 capp0_5 vss {0.15f*wire_scale}
Cw_capn1_5 capn1_5 vss {0.15f*wire_scale}
Cw_capp1_5 capp1_5 vss {0.15f*wire_scale}
Cw_capn2_5 capn2_5 vss {0.15f*wire_scale}
Cw_capp2_5 capp2_5 vss {0.15f*wire_scale}
Cw_capn0_6 capn0_6 vss {0.15f*wire_scale}
Cw_capp0_6 capp0_6 vss {0.15f*wire_scale}
Cw_capn1_6 capn1_6 vss {0.15f*wire_scale}
Cw_capp1_6 capp1_6 vss {0.15f*wire_scale}
Cw_capn2_6 capn2_6 vss {0.15f*wire_scale}
Cw_capp2_6 capp2_6 vss {0.15f*wire_scale}
Cw_capn0_7 capn0_7 vss {0.15f*wire_scale}
Cw_capp0_7 capp0_7 vss {0.15f*wire_scale}
Cw_capn1_7 capn1_7 vss {0.15f*wire_scale}
Cw_capp1_7 capp1_7 vss {0.15f*wire_scale}
Cw_capn2_7 capn2_7 vss {0.15f*wire_scale}
Cw_capp2_7 capp2_7 vss {0.15f*wire_scale}

.ends ring
