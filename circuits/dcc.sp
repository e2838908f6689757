* Reference duty-cycle corrector

.subckt dcc ref_in en ref vint vdd vss

* duty-adjust stage
Nswn a1 ref_in xn vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ switch, leaves the starve device saturated at mid-rail with the fast edge's 0.25 mA
Nswp a1 ref_in xp vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ same as Nswn
Nstn xn gn vss vss nmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 32 times Ndiosn, 0.15 mA at balance (tt)
Nstp xp gp vdd vdd pmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 32 times Ndiop, 0.15 mA at balance (tt)
Ca1 a1 vss {50f*cap_scale} $ 18 fC to mid-rail with the devices on a1, so shot noise moves an edge well under 2 ps

* starve currents, split by vint against vref
Natail tadj vbn vss vss nmos_lvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 12 uA, four times the reference
Nadjp vsp vref tadj vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ slvt leaves about 0.2 V on the tail at 12 uA
Nadjn dn vint tadj vss nmos_slvt l=40n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ same as Nadjp
Ndiop vsp vsp vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ carries the whole tail when vint is low, at ss too
Ndion dn dn vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same as Ndiop
Nmirn vsn dn vdd vdd pmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ turns the Nadjn current around, 1:1
Ndiosn vsn vsn vss vss nmos_lvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ same as Ndiop

* starve gate filters
Rfn vsn gn {20k*res_scale} $ with Cfn, a 10 ns pole, short against the settling
Cfn gn vss {500f*cap_scale} $ kT/C on the gate, 90 uV, is about 0.1% of the starve current
Rfp vsp gp {20k*res_scale} $ same as Rfn
Cfp gp vdd {500f*cap_scale} $ same as Cfn, to vdd so the gate follows the source

* output buffer
Ninv2n a2 a1 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ low input-referred noise on the slow ramp
Ninv2p a2 a1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ same as Ninv2n
Ninv3n a3 a2 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ fan-out of one
Ninv3p a3 a2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ same as Ninv3n
Nbufn ref a3 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ edges under 20 ps into 1 fF and the detector
Nbufp ref a3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ same as Nbufn

* duty detector on ref and its complement a3
R1p ref d1p {100k*res_scale} $ with Rgp, scales the mean to 0.8 of duty times vdd
Rgp d1p vss {400k*res_scale} $ keeps the integrator inputs near 0.28 V
C1p d1p vss {25f*cap_scale} $ 2 ns pole, settled before en rises
R2p d1p detp {50k*res_scale} $ second pole, 1.3 ns
C2p detp vss {25f*cap_scale} $ same as C1p
R1n a3 d1n {100k*res_scale} $ matches R1p
Rgn d1n vss {400k*res_scale} $ matches Rgp
C1n d1n vss {25f*cap_scale} $ matches C1p
R2n d1n detn {50k*res_scale} $ matches R2p
C2n detn vss {25f*cap_scale} $ matches C2p

* bias and neutral reference
Rbias vdd vbn {150k*res_scale} $ 3 uA at 0.7 V
Nbias vbn vbn vss vss nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 3 uA reference
Rref1 vdd vref {800k*res_scale} $ with Rref2, vref at 0.56 vdd, mid-swing of vint
Rref2 vref vss {1Meg*res_scale} $ 0.4 uA through the divider
Cref vref vss {200f*cap_scale} $ 90 ns, filters supply ripple off vref

* integrator, Cint across the second stage
Ntail tail vbn vss vss nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ mirrors the 3 uA reference
Npa om detp tail vss nmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 64 fins hold the offset to 0.24% of duty, LVT stays clear of leakage when hot
Npb o1 detn tail vss nmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ same as Npa
Nla om om vdd vdd pmos_rvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 64 fins match the pair, RVT stays clear of leakage when hot
Nlb o1 om vdd vdd pmos_rvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ same as Nla
Nout vint o1 sout vdd pmos_rvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ twice Nla, so 3 uA with o1 at the om level
Nsink vint vbn ssink vss nmos_lvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 3 uA, balances Nout
Nouten sout enb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ enable, a few mV at 3 uA
Nsinken ssink en vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ enable, a few mV at 3 uA
Cint vint cz {1p*cap_scale} $ settles a 45% input in about 130 ns at tt
Rz cz o1 {25k*res_scale} $ about 1/gm of Nout, cancels the right-half-plane zero

* hold switch
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum
Nholdn vint enb vref vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum, the hold needs no fast reset
Nholdp vint en vref vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ same as Nholdn
Nparkn o1 enb om vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ parks o1 at its working level
Nparkp o1 en om vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ same as Nparkn

* wire loads
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_tadj tadj vss {0.15f*wire_scale}
Cw_vsp vsp vss {0.15f*wire_scale}
Cw_vsn vsn vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
Cw_d1p d1p vss {0.15f*wire_scale}
Cw_detp detp vss {0.15f*wire_scale}
Cw_d1n d1n vss {0.15f*wire_scale}
Cw_detn detn vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_om om vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_cz cz vss {0.15f*wire_scale}
Cw_sout sout vss {0.15f*wire_scale}
Cw_ssink ssink vss {0.15f*wire_scale}
Cw_vint vint vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}

.ends dcc
