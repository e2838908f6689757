* Quadrature ring oscillator

.subckt ring vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg vss

* Starved rail: one current, mirrored into vhigh, feeds every inverter and keeper
Nvi d1 vctrl svi vss nmos_slvt l=40n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: moderate inversion, gm*R near 0.8 at tt
Rvi svi vss {1.0k*res_scale} $ 1.0k: 0.36 mA/V into the mirror at tt, sets the tuning range when hot
Nfix d1 vbias sfix vss nmos_slvt l=40n nfin=22 asej={22*fin_area} adej={22*fin_area} psej={22*fin_edge+end_edge} pdej={22*fin_edge+end_edge} $ 22 fins: the floor current, 56% of the total at mid window
Rfix sfix vss {2k*res_scale} $ 2k: its threshold drift speeds the ring at hot, which cancels the inverters' slowing
Rbias_top vreg vbias {30k*res_scale} $ 0.40 V gate bias from vreg, 5 uA
Rbias_bot vbias vss {80k*res_scale} $ see Rbias_top
Cbias vbias vss {10p*cap_scale} $ pole near 730 kHz keeps supply ripple on vreg out of the floor current
Nmirror d1 d1 vreg vreg pmos_slvt l=40n nfin=512 asej={512*fin_area} adej={512*fin_area} psej={512*fin_edge+end_edge} pdej={512*fin_edge+end_edge} $ 512 fins: weak inversion, so d1 sits near 0.40 V at ss and the V-I devices keep 0.3 V; 0.66 mV threshold sigma
Nheader vhigh d1 vreg vreg pmos_slvt l=40n nfin=2048 asej={2048*fin_area} adej={2048*fin_area} psej={2048*fin_edge+end_edge} pdej={2048*fin_edge+end_edge} $ 4 times the mirror in 2048 fins: vdssat near 122 mV at 0.72 mA (ss), so it stays saturated at vctrl 0.44 V
Cvhigh vhigh vss {2p*cap_scale} $ holds vhigh over a cycle, pole near 370 MHz with the ring's 220 Ohm

* Drive the band capacitors' source and drain lines
Nband_n0 band0_b band0 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nband_p0 band0_b band0 vreg vreg pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static gate load only
Nline_nn0 capn0 band0 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins per LSB: the eight nodes' currents cancel on the line, 2 fins against 32 moved band 7 by 0.1%
Nline_np0 capn0 band0 vreg vreg pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ lifts the NMOS capacitors' line to vreg when the bit is off
Nline_pn0 capp0 band0_b vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ drops the PMOS capacitors' line to vss when the bit is off
Nline_pp0 capp0 band0_b vreg vreg pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ matches Nline_nn
Nband_n1 band1_b band1 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nband_p1 band1_b band1 vreg vreg pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nline_nn1 capn1 band1 vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 2x the bit 0 device
Nline_np1 capn1 band1 vreg vreg pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 2x the bit 0 device
Nline_pn1 capp1 band1_b vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 2x the bit 0 device
Nline_pp1 capp1 band1_b vreg vreg pmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 2x the bit 0 device
Nband_n2 band2_b band2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nband_p2 band2_b band2 vreg vreg pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as bit 0
Nline_nn2 capn2 band2 vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 4x the bit 0 device
Nline_np2 capn2 band2 vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 4x the bit 0 device
Nline_pn2 capp2 band2_b vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 4x the bit 0 device
Nline_pp2 capp2 band2_b vreg vreg pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 4x the bit 0 device

* Drive and load node n0
Ninv_n0 n0 n3 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ 108 fins at 75 nm: an eighth over Ninv_p centres the phases' duty over the corners
Ninv_p0 n0 n3 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ 96 fins: draws 0.72 mA at ss with vhigh near 0.41 V, which leaves the header 136 mV
Nkeep_n0 n0 n4 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: a sixth of the inverter, locks the pair in antiphase
Nkeep_p0 n0 n4 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ matches Nkeep_n
Nrst0 n0 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: idle copy so every node has the same load
Ncap_n0_0 capn0 n0 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ 9 fins at 300 nm per LSB: band 7 1.75 times slower than band 0 at tt
Ncap_p0_0 capp0 n0 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins: two thirds of Ncap_n, the duty spread over the corners grows with this share
Ncap_n1_0 capn1 n0 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ 2x the bit 0 device
Ncap_p1_0 capp1 n0 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ 2x the bit 0 device
Ncap_n2_0 capn2 n0 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ 4x the bit 0 device
Ncap_p2_0 capp2 n0 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 4x the bit 0 device

* Drive and load node n1
Ninv_n1 n1 n4 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p1 n1 n4 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n1 n1 n5 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p1 n1 n5 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst1 n1 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n0_1 capn0 n1 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_1 capp0 n1 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_1 capn1 n1 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_1 capp1 n1 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_1 capn2 n1 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_1 capp2 n1 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Drive and load node n2
Ninv_n2 n2 n5 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p2 n2 n5 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n2 n2 n6 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p2 n2 n6 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst2 n2 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n0_2 capn0 n2 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_2 capp0 n2 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_2 capn1 n2 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_2 capp1 n2 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_2 capn2 n2 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_2 capp2 n2 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Drive and load node n3
Ninv_n3 n3 n6 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p3 n3 n6 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n3 n3 n7 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p3 n3 n7 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst3 n3 vss vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n0
Ncap_n0_3 capn0 n3 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_3 capp0 n3 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_3 capn1 n3 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_3 capp1 n3 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_3 capn2 n3 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_3 capp2 n3 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Drive and load node n4
Ninv_n4 n4 n7 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p4 n4 n7 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n4 n4 n0 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p4 n4 n0 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst4 n4 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: pulls n4 to n7 low against Ninv_p in reset
Ncap_n0_4 capn0 n4 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_4 capp0 n4 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_4 capn1 n4 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_4 capp1 n4 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_4 capn2 n4 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_4 capp2 n4 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Drive and load node n5
Ninv_n5 n5 n0 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p5 n5 n0 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n5 n5 n1 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p5 n5 n1 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst5 n5 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n4
Ncap_n0_5 capn0 n5 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_5 capp0 n5 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_5 capn1 n5 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_5 capp1 n5 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_5 capn2 n5 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_5 capp2 n5 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Drive and load node n6
Ninv_n6 n6 n1 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p6 n6 n1 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n6 n6 n2 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p6 n6 n2 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst6 n6 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n4
Ncap_n0_6 capn0 n6 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_6 capp0 n6 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_6 capn1 n6 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_6 capp1 n6 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_6 capn2 n6 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_6 capp2 n6 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Drive and load node n7
Ninv_n7 n7 n2 vss vss nmos_slvt l=75n nfin=108 asej={108*fin_area} adej={108*fin_area} psej={108*fin_edge+end_edge} pdej={108*fin_edge+end_edge} $ as node n0
Ninv_p7 n7 n2 vhigh vhigh pmos_slvt l=75n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_edge+end_edge} pdej={96*fin_edge+end_edge} $ as node n0
Nkeep_n7 n7 n3 vss vss nmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nkeep_p7 n7 n3 vhigh vhigh pmos_slvt l=75n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ as node n0
Nrst7 n7 rst vss vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as node n4
Ncap_n0_7 capn0 n7 capn0 vss nmos_lvt l=300n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_edge+end_edge} pdej={9*fin_edge+end_edge} $ as node n0
Ncap_p0_7 capp0 n7 capp0 vreg pmos_lvt l=300n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as node n0
Ncap_n1_7 capn1 n7 capn1 vss nmos_lvt l=300n nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_edge+end_edge} pdej={18*fin_edge+end_edge} $ as node n0
Ncap_p1_7 capp1 n7 capp1 vreg pmos_lvt l=300n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ as node n0
Ncap_n2_7 capn2 n7 capn2 vss nmos_lvt l=300n nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_edge+end_edge} pdej={36*fin_edge+end_edge} $ as node n0
Ncap_p2_7 capp2 n7 capp2 vreg pmos_lvt l=300n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ as node n0

* Add wire loads
Cw_vhigh vhigh vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_svi svi vss {0.15f*wire_scale}
Cw_sfix sfix vss {0.15f*wire_scale}
Cw_vbias vbias vss {0.15f*wire_scale}
Cw_band0_b band0_b vss {0.15f*wire_scale}
Cw_capn0 capn0 vss {0.15f*wire_scale}
Cw_capp0 capp0 vss {0.15f*wire_scale}
Cw_band1_b band1_b vss {0.15f*wire_scale}
Cw_capn1 capn1 vss {0.15f*wire_scale}
Cw_capp1 capp1 vss {0.15f*wire_scale}
Cw_band2_b band2_b vss {0.15f*wire_scale}
Cw_capn2 capn2 vss {0.15f*wire_scale}
Cw_capp2 capp2 vss {0.15f*wire_scale}
Cw_n0 n0 vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_n5 n5 vss {0.15f*wire_scale}
Cw_n6 n6 vss {0.15f*wire_scale}
Cw_n7 n7 vss {0.15f*wire_scale}

.ends ring
