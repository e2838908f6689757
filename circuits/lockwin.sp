* Lock window

.subckt lockwin up dn win0 win1 late vdd vss

* Detect the leading edge of either pulse
Nor_pu or_x up vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins on each of up and dn: 4 gate fins, about 0.1 fF
Nor_pd sn dn or_x vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nor_nu sn up vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nor_nd sn dn vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nslp sl sn vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: starts the line and the data with one stage each
Nsln sl sn vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nsdp sd sn vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nsdn sd sn vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above

* Copy the detector's reset loop
Nrb_p1 rb sl vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins, the detector's both_b NAND
Nrb_p2 rb vdd vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nrb_n1 rb sl rb_s vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nrb_n2 rb_s vdd vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nr1p r1 rb vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins as rst_d1
Nr1n r1 rb vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nr2p r2 r1 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins as rst_d2
Nr2n r2 r1 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nr3p r3 r2 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins as rst_d3
Nr3n r3 r2 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nr4p r4 r3 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins as rst_d4
Nr4n r4 r3 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nr4lp r4_l r4 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the second latch's gates on rstb
Nr4ln r4_l r4 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrx_p1 rx vdd vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins as the x NAND, q input held on as in a reset
Nrx_p2 rx r4 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrx_n1 rx vdd rx_m vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrx_n2 rx_m r4 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrq_p1 rq vdd vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins as the q NAND, setb held high as after the set pulse
Nrq_p2 rq rx vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrq_n1 rq vdd rq_l vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrq_n2 rq_l rx vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrql1p rq_l1 rq vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the x NAND's gates on q
Nrql1n rq_l1 rq vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nrql2p rq_l2 rq vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the both_b NAND's gates on q
Nrql2n rq_l2 rq vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nrq_tn rq vdd rq_d vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the always-on pass gate on q
Nrq_tp rq vss rq_d vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nrqdp rq_dd rq_d vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the upb driver behind the pass gate
Nrqdn rq_dd rq_d vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* Add the window
No1p o1 rq vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: o1 stands for the up_n driver on q, and o1 to o3 set the 20 ps code at tt
No1n o1 rq vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
No2p o2 o1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
No2n o2 o1 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
No3p o3 o2 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
No3n o3 o2 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Na1p a1 o3 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins into 5 fins: about 9.5 ps a cell at tt, so taps 1, 3, 7 and 15 give 20, 40, 80 and 160 ps
Na1n a1 o3 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nt1p t1 a1 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ 5 fins: drives the next cell and one tap load
Nt1n t1 a1 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as above
Na2p a2 t1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na2n a2 t1 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt2p t2 a2 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt2n t2 a2 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd2p d2 t2 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins: load of an untapped cell, part of its 9.5 ps
Nd2n d2 t2 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Na3p a3 t2 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na3n a3 t2 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt3p t3 a3 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt3n t3 a3 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Na4p a4 t3 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na4n a4 t3 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt4p t4 a4 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt4n t4 a4 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd4p d4 t4 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd4n d4 t4 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na5p a5 t4 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na5n a5 t4 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt5p t5 a5 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt5n t5 a5 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd5p d5 t5 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd5n d5 t5 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na6p a6 t5 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na6n a6 t5 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt6p t6 a6 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt6n t6 a6 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd6p d6 t6 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd6n d6 t6 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na7p a7 t6 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na7n a7 t6 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt7p t7 a7 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt7n t7 a7 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Na8p a8 t7 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na8n a8 t7 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt8p t8 a8 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt8n t8 a8 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd8p d8 t8 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd8n d8 t8 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na9p a9 t8 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na9n a9 t8 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt9p t9 a9 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt9n t9 a9 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd9p d9 t9 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd9n d9 t9 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na10p a10 t9 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na10n a10 t9 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt10p t10 a10 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt10n t10 a10 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd10p d10 t10 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd10n d10 t10 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na11p a11 t10 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na11n a11 t10 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt11p t11 a11 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt11n t11 a11 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd11p d11 t11 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd11n d11 t11 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na12p a12 t11 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na12n a12 t11 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt12p t12 a12 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt12n t12 a12 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd12p d12 t12 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd12n d12 t12 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na13p a13 t12 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na13n a13 t12 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt13p t13 a13 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt13n t13 a13 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd13p d13 t13 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd13n d13 t13 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na14p a14 t13 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na14n a14 t13 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt14p t14 a14 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt14n t14 a14 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nd14p d14 t14 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Nd14n d14 t14 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as d2
Na15p a15 t14 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Na15n a15 t14 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as a1
Nt15p t15 a15 vdd vdd pmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1
Nt15n t15 a15 vss vss nmos_slvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_edge+end_edge} pdej={5*fin_edge+end_edge} $ as t1

* Decode the window code
Nw0p w0b win0 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: static between comparisons
Nw0n w0b win0 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nw1p w1b win1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nw1n w1b win1 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel0_p1 sel0_x win1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel0_p2 sel0 win0 sel0_x vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel0_n1 sel0 win1 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel0_n2 sel0 win0 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel1_p1 sel1_x win1 vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel1_p2 sel1 w0b sel1_x vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel1_n1 sel1 win1 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel1_n2 sel1 w0b vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel2_p1 sel2_x w1b vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel2_p2 sel2 win0 sel2_x vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel2_n1 sel2 w1b vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel2_n2 sel2 win0 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel3_p1 sel3_x w1b vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel3_p2 sel3 w0b sel3_x vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel3_n1 sel3 w1b vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nsel3_n2 sel3 w0b vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above

* Pick the tap
Ng0_p1 g0 t1 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the same gate delay on every code
Ng0_p2 g0 sel0 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng0_n1 g0 t1 g0_s vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng0_n2 g0_s sel0 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng1_p1 g1 t3 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng1_p2 g1 sel1 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng1_n1 g1 t3 g1_s vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng1_n2 g1_s sel1 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng2_p1 g2 t7 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng2_p2 g2 sel2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng2_n1 g2 t7 g2_s vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng2_n2 g2_s sel2 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng3_p1 g3 t15 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng3_p2 g3 sel3 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng3_n1 g3 t15 g3_s vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ng3_n2 g3_s sel3 vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nck_p0 ck g0 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the sampling edge rises through one PMOS
Nck_p1 ck g1 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nck_p2 ck g2 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nck_p3 ck g3 vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nck_n0 ck g0 ck_s0 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: four in series, ck falls between comparisons only
Nck_n1 ck_s0 g1 ck_s1 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nck_n2 ck_s1 g2 ck_s2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nck_n3 ck_s2 g3 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* Sample on the rising edge of ck
Nkbp ckb ck vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: local clocks for four pass gates
Nkbn ckb ck vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nkdp ckd ckb vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nkdn ckd ckb vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ntm_n sd ckb m vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: master open while ck is low
Ntm_p sd ckd m vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nm1p mb m vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: drives the slave pass gate
Nm1n mb m vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nm2p mf mb vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: weak keeper, holds for 2 ns
Nm2n mf mb vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nkm_n mf ckd m vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nkm_p mf ckb m vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nts_n mb ckd sl_q vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: slave open while ck is high
Nts_p mb ckb sl_q vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ns1p qn sl_q vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: slave loop
Ns1n qn sl_q vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Ns2p sf qn vdd vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: weak keeper
Ns2n sf qn vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nks_n sf ckb sl_q vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Nks_p sf ckd sl_q vdd pmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above

* Drive late
Nop late sl_q vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the logic's flip-flop input and its route
Non late sl_q vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above

* Add wire loads
Cw_or_x or_x vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
Cw_sl sl vss {0.15f*wire_scale}
Cw_sd sd vss {0.15f*wire_scale}
Cw_rb rb vss {0.15f*wire_scale}
Cw_rb_s rb_s vss {0.15f*wire_scale}
Cw_r1 r1 vss {0.15f*wire_scale}
Cw_r2 r2 vss {0.15f*wire_scale}
Cw_r3 r3 vss {0.15f*wire_scale}
Cw_r4 r4 vss {0.15f*wire_scale}
Cw_r4_l r4_l vss {0.15f*wire_scale}
Cw_rx rx vss {0.15f*wire_scale}
Cw_rx_m rx_m vss {0.15f*wire_scale}
Cw_rq rq vss {0.15f*wire_scale}
Cw_rq_l rq_l vss {0.15f*wire_scale}
Cw_rq_l1 rq_l1 vss {0.15f*wire_scale}
Cw_rq_l2 rq_l2 vss {0.15f*wire_scale}
Cw_rq_d rq_d vss {0.15f*wire_scale}
Cw_rq_dd rq_dd vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_o2 o2 vss {0.15f*wire_scale}
Cw_o3 o3 vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_t1 t1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_t3 t3 vss {0.15f*wire_scale}
Cw_a4 a4 vss {0.15f*wire_scale}
Cw_t4 t4 vss {0.15f*wire_scale}
Cw_d4 d4 vss {0.15f*wire_scale}
Cw_a5 a5 vss {0.15f*wire_scale}
Cw_t5 t5 vss {0.15f*wire_scale}
Cw_d5 d5 vss {0.15f*wire_scale}
Cw_a6 a6 vss {0.15f*wire_scale}
Cw_t6 t6 vss {0.15f*wire_scale}
Cw_d6 d6 vss {0.15f*wire_scale}
Cw_a7 a7 vss {0.15f*wire_scale}
Cw_t7 t7 vss {0.15f*wire_scale}
Cw_a8 a8 vss {0.15f*wire_scale}
Cw_t8 t8 vss {0.15f*wire_scale}
Cw_d8 d8 vss {0.15f*wire_scale}
Cw_a9 a9 vss {0.15f*wire_scale}
Cw_t9 t9 vss {0.15f*wire_scale}
Cw_d9 d9 vss {0.15f*wire_scale}
Cw_a10 a10 vss {0.15f*wire_scale}
Cw_t10 t10 vss {0.15f*wire_scale}
Cw_d10 d10 vss {0.15f*wire_scale}
Cw_a11 a11 vss {0.15f*wire_scale}
Cw_t11 t11 vss {0.15f*wire_scale}
Cw_d11 d11 vss {0.15f*wire_scale}
Cw_a12 a12 vss {0.15f*wire_scale}
Cw_t12 t12 vss {0.15f*wire_scale}
Cw_d12 d12 vss {0.15f*wire_scale}
Cw_a13 a13 vss {0.15f*wire_scale}
Cw_t13 t13 vss {0.15f*wire_scale}
Cw_d13 d13 vss {0.15f*wire_scale}
Cw_a14 a14 vss {0.15f*wire_scale}
Cw_t14 t14 vss {0.15f*wire_scale}
Cw_d14 d14 vss {0.15f*wire_scale}
Cw_a15 a15 vss {0.15f*wire_scale}
Cw_t15 t15 vss {0.15f*wire_scale}
Cw_w0b w0b vss {0.15f*wire_scale}
Cw_w1b w1b vss {0.15f*wire_scale}
Cw_sel0_x sel0_x vss {0.15f*wire_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel1_x sel1_x vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel2_x sel2_x vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_sel3_x sel3_x vss {0.15f*wire_scale}
Cw_sel3 sel3 vss {0.15f*wire_scale}
Cw_g0 g0 vss {0.15f*wire_scale}
Cw_g0_s g0_s vss {0.15f*wire_scale}
Cw_g1 g1 vss {0.15f*wire_scale}
Cw_g1_s g1_s vss {0.15f*wire_scale}
Cw_g2 g2 vss {0.15f*wire_scale}
Cw_g2_s g2_s vss {0.15f*wire_scale}
Cw_g3 g3 vss {0.15f*wire_scale}
Cw_g3_s g3_s vss {0.15f*wire_scale}
Cw_ck ck vss {0.15f*wire_scale}
Cw_ck_s0 ck_s0 vss {0.15f*wire_scale}
Cw_ck_s1 ck_s1 vss {0.15f*wire_scale}
Cw_ck_s2 ck_s2 vss {0.15f*wire_scale}
Cw_ckb ckb vss {0.15f*wire_scale}
Cw_ckd ckd vss {0.15f*wire_scale}
Cw_m m vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_mf mf vss {0.15f*wire_scale}
Cw_sl_q sl_q vss {0.15f*wire_scale}
Cw_qn qn vss {0.15f*wire_scale}
Cw_sf sf vss {0.15f*wire_scale}

.ends lockwin
