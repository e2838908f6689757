* Ring supply regulator

.subckt ldo vreg fast vdd vss

* Reference: Vgs(sram) - Vgs(slvt) at equal currents, across Rd1
Nra xr vr tr vss nmos_sram l=40n nfin=3300 asej={3300*fin_area} adej={3300*fin_area} psej={3300*fin_edge+end_edge} pdej={3300*fin_edge+end_edge} $ 1 nA a fin: 3300 to 3000 fins holds the gap flat from -20 to 105 C
Nrb ao vlo tr vss nmos_slvt l=40n nfin=3000 asej={3000*fin_area} adej={3000*fin_area} psej={3000*fin_edge+end_edge} pdej={3000*fin_edge+end_edge} $ 0.27 mV sigma: the pair sets 0.7 mV of vr spread
Rrt tr vss {19k*res_scale} $ 5 uA tail with no device to mismatch
Npla xr xr pla vdd pmos_lvt l=40n nfin=1000 asej={1000*fin_area} adej={1000*fin_area} psej={1000*fin_edge+end_edge} pdej={1000*fin_edge+end_edge} $ degenerated mirror: a quarter of its offset reaches the pair
Rpla vdd pla {33k*res_scale} $ 80 mV drop
Nplb ao xr plb vdd pmos_lvt l=40n nfin=1000 asej={1000*fin_area} adej={1000*fin_area} psej={1000*fin_edge+end_edge} pdej={1000*fin_edge+end_edge} $ matches Npla
Rplb vdd plb {33k*res_scale} $ matches Rpla
Npm vr ao vdd vdd pmos_lvt l=100n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ drives vr with 13 uA, and Cflt during the fast start
Ccr ao cr {0.3p*cap_scale} $ Miller: vr settles within 0.2 mV by the end of the fast start
Rcr cr vr {20k*res_scale} $ zero for Ccr
Rd1 vr vlo {20.5k*res_scale} $ carries the gap: vr = gap * (Rd1 + Rd2) / Rd1 = 0.31 V
Rd2 vlo vss {10.35k*res_scale} $ sets vr

* Amplifier tail bias from vr
Rmb vr nmb {64k*res_scale} $ 2.6 uA
Nmb nmb nmb vss vss nmos_slvt l=40n nfin=28 asej={28*fin_area} adej={28*fin_area} psej={28*fin_edge+end_edge} pdej={28*fin_edge+end_edge} $ slvt: leaves 0.16 V across Rmb

* Start-up
Rsu vdd su {2meg*res_scale} $ 0.35 uA pull-up
Nsu1 su vr vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ holds su low once vr is up
Nsu2 ao su vss vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ pulls the Npm gate down until vr rises
Csu su vss {20f*cap_scale} $ slows the release of Nsu2

* Noise filter, 25 kHz pole
Rflt vr vf {640k*res_scale} $ 6.4 us with Cflt
Cflt vf vss {10p*cap_scale} $ holds vf against the gate-drain charge of Ninb, which follows VDD

* Fast-start switch across Rflt
Nfi1 fastb fast vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum: drives two switch gates
Nfi2 fastb fast vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum
Nfn vr fast vf vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: Cflt follows vr within the fast start
Nfp vr fastb vf vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ passes the 0.31 V level

* Error amplifier
Ntail tl nmb vss vss nmos_slvt l=40n nfin=240 asej={240*fin_area} adej={240*fin_area} psej={240*fin_edge+end_edge} pdej={240*fin_edge+end_edge} $ 22 uA from Nmb: holds the gp pole above the loop crossover
Nina xa fb tl vss nmos_lvt l=60n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_edge+end_edge} pdej={800*fin_edge+end_edge} $ 0.53 mV sigma; more fins put their gate-drain charge on gp
Ninb gp vf tl vss nmos_lvt l=60n nfin=800 asej={800*fin_area} adej={800*fin_area} psej={800*fin_edge+end_edge} pdej={800*fin_edge+end_edge} $ matches Nina
Nlda xa xa lda vdd pmos_rvt l=40n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge} $ degenerated: a third of its offset reaches the input
Rlda vdd lda {3.8k*res_scale} $ 50 mV drop at 13 uA
Nldb gp xa ldb vdd pmos_rvt l=40n nfin=400 asej={400*fin_area} adej={400*fin_area} psej={400*fin_edge+end_edge} pdej={400*fin_edge+end_edge} $ matches Nlda
Rldb vdd ldb {3.8k*res_scale} $ matches Rlda

* Lag network at the pass gate
Ccomp gp cz {2p*cap_scale} $ lag pole below 1 MHz
Rz cz vdd {15k*res_scale} $ 15k, because the pair's gate-drain charge lowers the gp pole: 64 degrees at ff, -20 C, 1 mA

* Pass device
Npass1 vreg gp vdd vdd pmos_slvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ 384 fins in three: 1 mA with 0.12 V across at ss, 105 C
Npass2 vreg gp vdd vdd pmos_slvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ see Npass1
Npass3 vreg gp vdd vdd pmos_slvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ see Npass1

* Feedback divider and output capacitor
Rfa vreg fb {26.3k*res_scale} $ 0.31 V reference to 0.55 V, 9 uA
Cff vreg fb {2p*cap_scale} $ shunts the divider noise above 3 MHz, kept small to avoid a slow Rfa Cff tail
Rfb fb vss {33.9k*res_scale} $ see Rfa
Cout vreg vss {200p*cap_scale} $ dominant pole

* Wire loads
Cw_vr vr vss {0.15f*wire_scale}
Cw_vlo vlo vss {0.15f*wire_scale}
Cw_tr tr vss {0.15f*wire_scale}
Cw_xr xr vss {0.15f*wire_scale}
Cw_ao ao vss {0.15f*wire_scale}
Cw_pla pla vss {0.15f*wire_scale}
Cw_plb plb vss {0.15f*wire_scale}
Cw_cr cr vss {0.15f*wire_scale}
Cw_nmb nmb vss {0.15f*wire_scale}
Cw_su su vss {0.15f*wire_scale}
Cw_vf vf vss {0.15f*wire_scale}
Cw_fastb fastb vss {0.15f*wire_scale}
Cw_tl tl vss {0.15f*wire_scale}
Cw_xa xa vss {0.15f*wire_scale}
Cw_lda lda vss {0.15f*wire_scale}
Cw_ldb ldb vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_cz cz vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_vreg vreg vss {0.15f*wire_scale}

.ends ldo
