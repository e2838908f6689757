* Divide by 5, 6 or 7

.subckt div57 clk s0 s1 out vdd vss

* Decode the ratio
Nsel5p1 sel5x s0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static select, speed irrelevant
Nsel5p2 sel5 s1 sel5x vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsel5n1 sel5 s0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsel5n2 sel5 s1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsel7p1 s1b s1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsel7n1 s1b s1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsel7p2 sel7 s1b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nsel7n2 sel7 s1b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Form the feedback term, g = not(q2 (sel5 + q4) + sel7 q4)
Ngp1 gx q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: g has a full cycle to settle
Ngp2 gy sel5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngp3 gx q4 gy vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngp4 g sel7 gx vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngp5 g q4 gx vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngn1 g q2 gu vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngn2 gu sel5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngn3 gu q4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngn4 g sel7 gv vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Ngn5 gv q4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Stage 1 with the NAND of q3b and g merged into its input
* The clocked PMOS is placed next to a1 so that the data stack cannot share charge into a1 while clk is high.
Nap1q ax1 q3b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: a1 has the low clock phase to rise
Nap1g ax1 g vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nac1 a1 clk ax1 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nan1q a1 q3b an1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nan1g an1 g vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nbp1 b1 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: precharge has the low clock phase
Nbn1 b1 a1 bn1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: b falls before q can glitch
Nbc1 bn1 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above
Ncp1 q1b b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: one gate and wires to drive
Ncc1 q1b clk cn1 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: weaker than the b discharge, so the dip on a high q stays short
Ncn1 cn1 b1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Stage 2
Nap2 ax2 q1b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: light load on the previous stage
Nac2 a2 clk ax2 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nan2 a2 q1b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nbp2 b2 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: precharge has the low clock phase
Nbn2 b2 a2 bn2 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: b falls before q can glitch
Nbc2 bn2 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above
Ncp2 q2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: one gate and wires to drive
Ncc2 q2 clk cn2 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: weaker than the b discharge, so the dip on a high q stays short
Ncn2 cn2 b2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Stage 3
Nap3 ax3 q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: light load on the previous stage
Nac3 a3 clk ax3 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nan3 a3 q2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nbp3 b3 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: precharge has the low clock phase
Nbn3 b3 a3 bn3 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: b falls before q can glitch
Nbc3 bn3 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above
Ncp3 q3b b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: one gate and wires to drive
Ncc3 q3b clk cn3 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: weaker than the b discharge, so the dip on a high q stays short
Ncn3 cn3 b3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Stage 4
Nap4 ax4 q3b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: light load on the previous stage
Nac4 a4 clk ax4 vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nan4 a4 q3b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nbp4 b4 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: precharge has the low clock phase
Nbn4 b4 a4 bn4 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: b falls before q can glitch
Nbc4 bn4 clk vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above
Ncp4 q4 b4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: one gate and wires to drive
Ncc4 q4 clk cn4 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: weaker than the b discharge, so the dip on a high q stays short
Ncn4 cn4 b4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above

* Buffer the output
Nop1 outb q4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: light load on q4
Non1 outb q4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: as above
Nop2 out outb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: drives the div2 clock inverter
Non2 out outb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: as above

* Add wire loads
Cw_sel5x sel5x vss {0.15f*wire_scale}
Cw_sel5 sel5 vss {0.15f*wire_scale}
Cw_s1b s1b vss {0.15f*wire_scale}
Cw_sel7 sel7 vss {0.15f*wire_scale}
Cw_gx gx vss {0.15f*wire_scale}
Cw_gy gy vss {0.15f*wire_scale}
Cw_gu gu vss {0.15f*wire_scale}
Cw_gv gv vss {0.15f*wire_scale}
Cw_g g vss {0.15f*wire_scale}
Cw_ax1 ax1 vss {0.15f*wire_scale}
Cw_an1 an1 vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_bn1 bn1 vss {0.15f*wire_scale}
Cw_cn1 cn1 vss {0.15f*wire_scale}
Cw_ax2 ax2 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_bn2 bn2 vss {0.15f*wire_scale}
Cw_cn2 cn2 vss {0.15f*wire_scale}
Cw_ax3 ax3 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_bn3 bn3 vss {0.15f*wire_scale}
Cw_cn3 cn3 vss {0.15f*wire_scale}
Cw_ax4 ax4 vss {0.15f*wire_scale}
Cw_a4 a4 vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_bn4 bn4 vss {0.15f*wire_scale}
Cw_cn4 cn4 vss {0.15f*wire_scale}
Cw_q1b q1b vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q3b q3b vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_outb outb vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends div57
