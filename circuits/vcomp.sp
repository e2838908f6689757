* vctrl window comparators

.subckt vcomp vctrl vc_hi vc_lo vreg vdd vss

* Divide vreg into the two thresholds
Rl_top vreg ref_hi {240k*res_scale} $ 0.43 V at vreg = 0.55 V, which the regulator holds within about 1% over supply and temperature
Rl_mid ref_hi ref_lo {420k*res_scale} $ 0.22 V at vreg = 0.55 V
Rl_bot ref_lo vss {440k*res_scale} $ 1.1 MOhm in all: 0.5 uA from vreg

* Bias both comparators from one resistor
Rb vdd nb {600k*res_scale} $ about 0.75 uA into the NMOS diode at 0.7 V, 9 uA from VDD in all at ff
Nb_d nb nb vss vss nmos_lvt l=80n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins at 80 nm: diode of every NMOS current source
Nb_m pb nb vss vss nmos_lvt l=80n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: mirrors the bias into the PMOS diode
Nb_p pb pb vdd vdd pmos_lvt l=80n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: diode of every PMOS current source

* Compare vctrl with 0.43 V on an NMOS pair
Nh_t h_t nb vss vss nmos_lvt l=80n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: tail at twice the bias current, 1.5 uA at tt
Nh_in h_d vctrl h_t vss nmos_slvt l=80n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_edge+end_edge} pdej={256*fin_edge+end_edge} $ 256 slvt fins: 0.9 mV of trip sigma a device, so the regulator's 1.5 mV share still leaves 3 sigma under 10 mV
Nh_rf h_o1 ref_hi h_t vss nmos_slvt l=80n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_edge+end_edge} pdej={256*fin_edge+end_edge} $ as above
Nh_ld h_d h_d vdd vdd pmos_lvt l=80n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_edge+end_edge} pdej={192*fin_edge+end_edge} $ 192 fins: a load's offset moves the trip by 0.78 of itself, 0.85 mV sigma a device
Nh_lo h_o1 h_d vdd vdd pmos_lvt l=80n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_edge+end_edge} pdej={192*fin_edge+end_edge} $ as above
Nh_cs h_o2 h_o1 vdd vdd pmos_lvt l=80n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_edge+end_edge} pdej={192*fin_edge+end_edge} $ 192 fins, the load's size at the load's gate voltage, carrying the sink's half tail, so both stages balance at the trip point
Nh_cl h_o2 nb vss vss nmos_lvt l=80n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: second-stage sink at the bias current, half the tail
Nh_op vc_hi h_o2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: the logic's flip-flop input, edges are slow and rare
Nh_on vc_hi h_o2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above

* Compare vctrl with 0.22 V on a PMOS pair
Nl_t l_t pb vdd vdd pmos_lvt l=80n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: tail at twice the bias current
Nl_rf l_d ref_lo l_t vdd pmos_slvt l=80n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_edge+end_edge} pdej={256*fin_edge+end_edge} $ 256 slvt fins: 0.9 mV of trip sigma a device, headroom on the tail at a 0.22 V input and 0.665 V
Nl_in l_o1 vctrl l_t vdd pmos_slvt l=80n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_edge+end_edge} pdej={256*fin_edge+end_edge} $ as above
Nl_ld l_d l_d vss vss nmos_lvt l=80n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_edge+end_edge} pdej={192*fin_edge+end_edge} $ 192 fins: a load's offset moves the trip by 0.7 of itself, 0.75 mV sigma a device
Nl_lo l_o1 l_d vss vss nmos_lvt l=80n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_edge+end_edge} pdej={192*fin_edge+end_edge} $ as above
Nl_cs l_o2 l_o1 vss vss nmos_lvt l=80n nfin=192 asej={192*fin_area} adej={192*fin_area} psej={192*fin_edge+end_edge} pdej={192*fin_edge+end_edge} $ 192 fins, the load's size at the load's gate voltage, carrying the sink's half tail, so both stages balance at the trip point
Nl_cl l_o2 pb vdd vdd pmos_lvt l=80n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ 8 fins: second-stage sink at the bias current, half the tail
Nl_op vc_lo l_o2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: the logic's flip-flop input, edges are slow and rare
Nl_on vc_lo l_o2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ as above

* Add wire loads
Cw_ref_hi ref_hi vss {0.15f*wire_scale}
Cw_ref_lo ref_lo vss {0.15f*wire_scale}
Cw_nb nb vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_h_t h_t vss {0.15f*wire_scale}
Cw_h_d h_d vss {0.15f*wire_scale}
Cw_h_o1 h_o1 vss {0.15f*wire_scale}
Cw_h_o2 h_o2 vss {0.15f*wire_scale}
Cw_vc_hi vc_hi vss {0.15f*wire_scale}
Cw_l_t l_t vss {0.15f*wire_scale}
Cw_l_d l_d vss {0.15f*wire_scale}
Cw_l_o1 l_o1 vss {0.15f*wire_scale}
Cw_l_o2 l_o2 vss {0.15f*wire_scale}
Cw_vc_lo vc_lo vss {0.15f*wire_scale}

.ends vcomp
