* Dual-edge phase-frequency detector

.subckt pfd ref fb up upb dn dnb vdd vss

* ref edge delay line
Nref_d1p ref_d1 ref vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: 0.25 fF on the duty corrector or divider
Nref_d1n ref_d1 ref vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nref_d2p ref_d2 ref_d1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: drives the set gate and the next stage
Nref_d2n ref_d2 ref_d1 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_d3p ref_d3 ref_d2 vdd vdd pmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 40n: stretches the set pulse until the latch has settled
Nref_d3n ref_d3 ref_d2 vss vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nref_d4p ref_d4 ref_d3 vdd vdd pmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nref_d4n ref_d4 ref_d3 vss vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nref_d5p ref_d5 ref_d4 vdd vdd pmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nref_d5n ref_d5 ref_d4 vss vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above

* ref set pulse on both edges
Nref_s1 ref_setb ref_d2 ref_s1 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ rising edge: d2 and d5 both high for three slow stages
Nref_s2 ref_s1 ref_d5 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: wire load stays a small part of every node
Nref_s3 ref_setb ref_d1 ref_s2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ falling edge: d1 and d4 both high for three slow stages
Nref_s4 ref_s2 ref_d4 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins, as the rising stack
Nref_s5 ref_sp ref_d2 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: ends the set pulse quickly
Nref_s6 ref_sp ref_d5 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_s7 ref_setb ref_d1 ref_sp vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_s8 ref_setb ref_d4 ref_sp vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* up latch, set dominant
Nref_l1 ref_q ref_setb vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: sets the latch well inside the set pulse
Nref_l2 ref_q ref_x vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_l3 ref_q ref_setb ref_l vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_l4 ref_l ref_x vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_l5 ref_x ref_q vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: clears the latch once rstb falls
Nref_l6 ref_x rstb vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_l7 ref_x ref_q ref_m vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_l8 ref_m rstb vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* up and upb drivers
Nup_n1p up_n ref_q vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: drives the output stage only
Nup_n1n up_n ref_q vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nup_p up up_n vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the pump gives 7 or 8 gate fins (about 0.2 fF) and 0.15 fF of wire, tb_pfd a 1.5 fF stand-in
Nup_n up up_n vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nref_tn ref_q vdd ref_qd vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ always-on pass gate in place of the extra inverter on the other output
Nref_tp ref_q vss ref_qd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nupb_p upb ref_qd vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the pump gives 7 or 8 gate fins (about 0.2 fF) and 0.15 fF of wire, tb_pfd a 1.5 fF stand-in
Nupb_n upb ref_qd vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* fb edge delay line
Nfb_d1p fb_d1 fb vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: 0.25 fF on the duty corrector or divider
Nfb_d1n fb_d1 fb vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above
Nfb_d2p fb_d2 fb_d1 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: drives the set gate and the next stage
Nfb_d2n fb_d2 fb_d1 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_d3p fb_d3 fb_d2 vdd vdd pmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 40n: stretches the set pulse until the latch has settled
Nfb_d3n fb_d3 fb_d2 vss vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nfb_d4p fb_d4 fb_d3 vdd vdd pmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nfb_d4n fb_d4 fb_d3 vss vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nfb_d5p fb_d5 fb_d4 vdd vdd pmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nfb_d5n fb_d5 fb_d4 vss vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above

* fb set pulse on both edges
Nfb_s1 fb_setb fb_d2 fb_s1 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ rising edge: d2 and d5 both high for three slow stages
Nfb_s2 fb_s1 fb_d5 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: wire load stays a small part of every node
Nfb_s3 fb_setb fb_d1 fb_s2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ falling edge: d1 and d4 both high for three slow stages
Nfb_s4 fb_s2 fb_d4 vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins, as the rising stack
Nfb_s5 fb_sp fb_d2 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: ends the set pulse quickly
Nfb_s6 fb_sp fb_d5 vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_s7 fb_setb fb_d1 fb_sp vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_s8 fb_setb fb_d4 fb_sp vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* dn latch, set dominant
Nfb_l1 fb_q fb_setb vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: sets the latch well inside the set pulse
Nfb_l2 fb_q fb_x vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_l3 fb_q fb_setb fb_l vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_l4 fb_l fb_x vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_l5 fb_x fb_q vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: clears the latch once rstb falls
Nfb_l6 fb_x rstb vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_l7 fb_x fb_q fb_m vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_l8 fb_m rstb vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* dn and dnb drivers
Ndn_n1p dn_n fb_q vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: drives the output stage only
Ndn_n1n dn_n fb_q vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Ndn_p dn dn_n vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the pump gives 7 or 8 gate fins (about 0.2 fF) and 0.15 fF of wire, tb_pfd a 1.5 fF stand-in
Ndn_n dn dn_n vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above
Nfb_tn fb_q vdd fb_qd vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ always-on pass gate in place of the extra inverter on the other output
Nfb_tp fb_q vss fb_qd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Ndnb_p dnb fb_qd vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: the pump gives 7 or 8 gate fins (about 0.2 fF) and 0.15 fF of wire, tb_pfd a 1.5 fF stand-in
Ndnb_n dnb fb_qd vss vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ as above

* reset when both are set
Nboth_p1 both_b ref_q vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: first stage of the reset loop
Nboth_p2 both_b fb_q vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nboth_n1 both_b ref_q both_s vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ ref_q on top, fb_q below
Nboth_n2 both_s fb_q vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above

* reset delay against the dead zone
Nrst_d1p rst_d1 both_b vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 20n: four stages keep the reset pulse 30.8 to 47.8 ps with junction areas, 30n gave 55.7 ps at ss
Nrst_d1n rst_d1 both_b vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ as above
Nrst_d2p rst_d2 rst_d1 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 6 fins: wire load a smaller share, 1.6 ps less at ss than 4 fins
Nrst_d2n rst_d2 rst_d1 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nrst_d3p rst_d3 rst_d2 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nrst_d3n rst_d3 rst_d2 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nrst_d4p rstb rst_d3 vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above
Nrst_d4n rstb rst_d3 vss vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ as above

* wire loads
Cw_ref_d1 ref_d1 vss {0.15f*wire_scale}
Cw_ref_d2 ref_d2 vss {0.15f*wire_scale}
Cw_ref_d3 ref_d3 vss {0.15f*wire_scale}
Cw_ref_d4 ref_d4 vss {0.15f*wire_scale}
Cw_ref_d5 ref_d5 vss {0.15f*wire_scale}
Cw_ref_setb ref_setb vss {0.15f*wire_scale}
Cw_ref_s1 ref_s1 vss {0.15f*wire_scale}
Cw_ref_s2 ref_s2 vss {0.15f*wire_scale}
Cw_ref_sp ref_sp vss {0.15f*wire_scale}
Cw_ref_q ref_q vss {0.15f*wire_scale}
Cw_ref_x ref_x vss {0.15f*wire_scale}
Cw_ref_l ref_l vss {0.15f*wire_scale}
Cw_ref_m ref_m vss {0.15f*wire_scale}
Cw_ref_qd ref_qd vss {0.15f*wire_scale}
Cw_up_n up_n vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_fb_d1 fb_d1 vss {0.15f*wire_scale}
Cw_fb_d2 fb_d2 vss {0.15f*wire_scale}
Cw_fb_d3 fb_d3 vss {0.15f*wire_scale}
Cw_fb_d4 fb_d4 vss {0.15f*wire_scale}
Cw_fb_d5 fb_d5 vss {0.15f*wire_scale}
Cw_fb_setb fb_setb vss {0.15f*wire_scale}
Cw_fb_s1 fb_s1 vss {0.15f*wire_scale}
Cw_fb_s2 fb_s2 vss {0.15f*wire_scale}
Cw_fb_sp fb_sp vss {0.15f*wire_scale}
Cw_fb_q fb_q vss {0.15f*wire_scale}
Cw_fb_x fb_x vss {0.15f*wire_scale}
Cw_fb_l fb_l vss {0.15f*wire_scale}
Cw_fb_m fb_m vss {0.15f*wire_scale}
Cw_fb_qd fb_qd vss {0.15f*wire_scale}
Cw_dn_n dn_n vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_both_b both_b vss {0.15f*wire_scale}
Cw_both_s both_s vss {0.15f*wire_scale}
Cw_rst_d1 rst_d1 vss {0.15f*wire_scale}
Cw_rst_d2 rst_d2 vss {0.15f*wire_scale}
Cw_rst_d3 rst_d3 vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}

.ends pfd
