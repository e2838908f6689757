* SAHEL charge pump
.subckt cp up upb dn dnb vctrl en gain0 gain1 gain2 vdd vss

* reference current from a PTAT voltage across a resistor
Nr1 vbnr vbnr vss vss nmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: 1 uA/fin sets the mirror unit
Nr2 vbpr vbnr nrs vss nmos_lvt l=40n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 8x density ratio, about 77 mV across Rref
Rref nrs vss {17.55k*res_scale} $ 27.6 uA at mid gain, so the gain codes reach the slow corner's fastest band
Nr3 vbpr vbpr vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 1 uA/fin PMOS bias for the amplifier tails
Nr4 vbnr vbpr vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ mirror of Nr3

* start-up
Rst vdd vbnr {4meg*res_scale} $ 0.1 uA trickle in place of a start-up inverter, which stalled the operating point

* gain DAC, 13 + 3 g units of 1 uA
Ng0 dg0 vbnr vss vss nmos_lvt l=40n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_edge+end_edge} pdej={13*fin_edge+end_edge} $ fixed 0.52 of mid gain
Nsg0 pg vdd dg0 vss nmos_lvt l=20n nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_edge+end_edge} pdej={13*fin_edge+end_edge} $ always on, matches the drop of the switched legs
Ng1 dg1 vbnr vss vss nmos_lvt l=40n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 12% step
Nsg1 pg gain0 dg1 vss nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
Ng2 dg2 vbnr vss vss nmos_lvt l=40n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ 24%
Nsg2 pg gain1 dg2 vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Ng3 dg3 vbnr vss vss nmos_lvt l=40n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ 48%
Nsg3 pg gain2 dg3 vss nmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Npg pg pg vdd vdd pmos_lvt l=40n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_edge+end_edge} pdej={11*fin_edge+end_edge} $ 11 units, so the fixed leg gives unity

* fixed mirror into the DN source
* The ring's gain over N is nearly the same in every band at its lock point, so
* the band code does not scale the pump. The gain calibration absorbs the rest.
Nb0 db0 pg vdd vdd pmos_lvt l=40n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_edge+end_edge} pdej={11*fin_edge+end_edge} $ 11 units: unity at mid gain
Nsb0 db0 vdd nb vss nmos_lvt l=20n nfin=11 asej={11*fin_area} adej={11*fin_area} psej={11*fin_edge+end_edge} pdej={11*fin_edge+end_edge} $ always on, same drop as a switched leg
Nnb nb nb vss vss nmos_lvt l=40n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ same density as the DN source
Cnb nb vss {1p*cap_scale}

* pump current sources
Nup sp vbp vdd vdd pmos_lvt l=40n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ sized so vbp stays inside the output range of both amplifier halves
Ndn sn nb vss vss nmos_lvt l=40n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 1:1 with Nnb, 27.6 uA at mid code

* steering switches
Nupv sp gupv vctrl vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ wide: only 0.2 V of gate drive at the bottom of the window
Nupd sp gupd dum vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge}
Ndnv sn gdnv vctrl vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ wide: only 0.25 V of gate drive at the top of the window
Ndnd sn gdnd dum vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge}

* replica of one pumping branch at quarter size
Nrup rp vbp vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nrups rx vss rp vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nrdns rx vdd rn vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nrdn rn nb vss vss nmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}

* replica amplifier, rail-to-rail input, drives vbp until rx equals vctrl
Nan1 ra1 rx rta vss nmos_slvt l=60n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ NMOS pair covers the top of the window
Nan2 vbp vctrl rta vss nmos_slvt l=60n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Nanl1 ra1 ra1 vdd vdd pmos_lvt l=80n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nanl2 vbp ra1 vdd vdd pmos_lvt l=80n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nant rta vbnr vss vss nmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 uA tail
Nap1 rb1 rx rtb vdd pmos_rvt l=60n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ RVT lifts the tail so vbp stays below it at vctrl = 0.20 V
Nap2 vbp vctrl rtb vdd pmos_rvt l=60n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge}
Napl1 rb1 rb1 vss vss nmos_rvt l=80n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Napl2 vbp rb1 vss vss nmos_rvt l=80n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Napt rtb vbpr vdd vdd pmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 uA tail
Cbp vbp vdd {2p*cap_scale} $ dominant pole of the replica loop

* dummy-node buffer, rail-to-rail input, unity gain
Nbn1 ba1 vctrl bta vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Nbn2 dum dum bta vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Nbnl1 ba1 ba1 vdd vdd pmos_lvt l=40n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nbnl2 dum ba1 vdd vdd pmos_lvt l=40n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nbnt bta vbnr vss vss nmos_lvt l=40n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ 12 uA tail
Nbp1 bb1 vctrl btb vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Nbp2 dum dum btb vdd pmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge}
Nbpl1 bb1 bb1 vss vss nmos_lvt l=40n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nbpl2 dum bb1 vss vss nmos_lvt l=40n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nbpt btb vbpr vdd vdd pmos_lvt l=40n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_edge+end_edge} pdej={12*fin_edge+end_edge} $ 12 uA tail
Cdum dum vss {0.5p*cap_scale} $ absorbs the pulse current the buffer cannot follow

* enable gating of the steering signals
Nei1 enb en vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nei2 enb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nuv1 gupv up vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ NAND(up, en)
Nuv2 gupv en vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
Nuv3 gupv up xuv vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nuv4 xuv en vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Nud1 xud upb vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ NOR(upb, enb)
Nud2 gupd enb xud vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Nud3 gupd upb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Nud4 gupd enb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ndv1 xdv dnb vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge} $ NOR(dnb, enb)
Ndv2 gdnv enb xdv vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_edge+end_edge} pdej={6*fin_edge+end_edge}
Ndv3 gdnv dnb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ndv4 gdnv enb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge}
Ndd1 gdnd dn vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ NAND(dn, en)
Ndd2 gdnd en vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge}
Ndd3 gdnd dn xdd vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}
Ndd4 xdd en vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge}

* wire loads
Cw_vctrl vctrl vss {0.15f*wire_scale}
Cw_vbnr vbnr vss {0.15f*wire_scale}
Cw_vbpr vbpr vss {0.15f*wire_scale}
Cw_nrs nrs vss {0.15f*wire_scale}
Cw_dg0 dg0 vss {0.15f*wire_scale}
Cw_dg1 dg1 vss {0.15f*wire_scale}
Cw_dg2 dg2 vss {0.15f*wire_scale}
Cw_dg3 dg3 vss {0.15f*wire_scale}
Cw_pg pg vss {0.15f*wire_scale}
Cw_db0 db0 vss {0.15f*wire_scale}
Cw_nb nb vss {0.15f*wire_scale}
Cw_sp sp vss {0.15f*wire_scale}
Cw_sn sn vss {0.15f*wire_scale}
Cw_dum dum vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rx rx vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_ra1 ra1 vss {0.15f*wire_scale}
Cw_rta rta vss {0.15f*wire_scale}
Cw_rb1 rb1 vss {0.15f*wire_scale}
Cw_rtb rtb vss {0.15f*wire_scale}
Cw_ba1 ba1 vss {0.15f*wire_scale}
Cw_bta bta vss {0.15f*wire_scale}
Cw_bb1 bb1 vss {0.15f*wire_scale}
Cw_btb btb vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_gupv gupv vss {0.15f*wire_scale}
Cw_xuv xuv vss {0.15f*wire_scale}
Cw_gupd gupd vss {0.15f*wire_scale}
Cw_xud xud vss {0.15f*wire_scale}
Cw_gdnv gdnv vss {0.15f*wire_scale}
Cw_xdv xdv vss {0.15f*wire_scale}
Cw_gdnd gdnd vss {0.15f*wire_scale}
Cw_xdd xdd vss {0.15f*wire_scale}

.ends cp
