* Ring supply regulator

.subckt ldo vreg fast vdd vss

* Threshold-difference core: Rdvt carries Vgs(rvt) - Vgs(slvt)
Nbn1 nb nb vss vss nmos_rvt l=40n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_edge+end_edge} pdej={3*fin_edge+end_edge} $ 0.4 uA a fin, where the flavour gap is flat
Nbn2 pc nb ns vss nmos_slvt l=40n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 of 3 fins: a small PTAT term cancels the drift of the rest
Rdvt ns vss {98.5k*res_scale}                 $ 118 mV, 1.2 uA a branch

* Cascoded mirror, self-biased by Rcas
Nbp1 y1 pb vdd vdd pmos_lvt l=100n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ long, 0.15 uA a fin: low gds
Nbc1 nb pc y1 vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ cascode: nb side sees no supply change
Nbp2 y2 pb vdd vdd pmos_lvt l=100n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ matches Nbp1
Nbc2 pb pc y2 vdd pmos_lvt l=40n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ matches Nbc1
Rcas pb pc {100k*res_scale}                   $ 0.12 V across the mirror devices
Cpb pb vdd {50f*cap_scale}                     $ slows the start-up edge, which stalled the ff time step
Cnb nb vss {50f*cap_scale}                     $ same purpose as Cpb
Cpc pc vss {20f*cap_scale}                     $ same purpose, for the start-up release at -20 C

* Start-up
Rsu vdd su {2meg*res_scale}                   $ 0.35 uA pull-up
Nsu1 su nb vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_edge+end_edge} pdej={8*fin_edge+end_edge} $ holds su low once nb is up
Nsu2 pc su vss vss nmos_rvt l=40n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ rvt: no leakage into pc when off
Csu su vss {20f*cap_scale}                     $ slows the release of Nsu2

* Reference output
Nbp3 y3 pb vdd vdd pmos_lvt l=100n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ 9.6 uA: low source impedance for the fast start
Nbc3 vr pc y3 vdd pmos_lvt l=40n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_edge+end_edge} pdej={64*fin_edge+end_edge} $ cascode: holds the ratio to 1% over supply
Rref vr vss {32.85k*res_scale}                $ 9.6 uA into 32.85k gives 0.31 V

* Noise filter, 25 kHz pole
Rflt vr vf {12.8meg*res_scale}                $ 6.4 us with Cflt: the core's noise is 40 times down at 1 MHz
Cflt vf vss {0.5p*cap_scale}                  $ small, so Rref charges it in 16 ns while fast is high

* Fast-start switch across Rflt
Nfi1 fastb fast vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum: drives two switch gates
Nfi2 fastb fast vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ minimum
Nfn vr fast vf vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: well under Rref
Nfp vr fastb vf vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ passes the 0.31 V level

* Error amplifier
Ntail tl nb vss vss nmos_rvt l=40n nfin=72 asej={72*fin_area} adej={72*fin_area} psej={72*fin_edge+end_edge} pdej={72*fin_edge+end_edge} $ 26 uA from Nbn1: holds the gp pole above the loop crossover
Nina xa fb tl vss nmos_slvt l=60n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ 0.3 uA a fin in subthreshold for gm, 60 nm for gain
Ninb gp vf tl vss nmos_slvt l=60n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_edge+end_edge} pdej={48*fin_edge+end_edge} $ matches Nina
Nlda xa xa vdd vdd pmos_slvt l=100n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ long and wide: stays saturated with gp 0.1 V below vdd
Nldb gp xa vdd vdd pmos_slvt l=100n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ matches Nlda

* Lag network at the pass gate
Ccomp gp cz {2p*cap_scale}                     $ lag pole below 1 MHz
Rz cz vdd {30k*res_scale}                     $ zero near 2.7 MHz: amplifier gain above it is gm times 30k

* Pass device
Npass1 vreg gp vdd vdd pmos_slvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ 384 fins in three: 1 mA with 0.12 V across at ss, 105 C
Npass2 vreg gp vdd vdd pmos_slvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ see Npass1
Npass3 vreg gp vdd vdd pmos_slvt l=40n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_edge+end_edge} pdej={128*fin_edge+end_edge} $ see Npass1

* Feedback divider and output capacitor
Rfa vreg fb {26.3k*res_scale}                 $ 0.31 V reference to 0.55 V, 9 uA
Cff vreg fb {2p*cap_scale}                    $ shunts the divider noise above 3 MHz, kept small to avoid a slow Rfa Cff tail
Rfb fb vss {33.9k*res_scale}                  $ see Rfa
Cout vreg vss {200p*cap_scale}                $ dominant pole: 60 degrees at ff, -20 C and 1 mA

* Wire loads
Cw_nb nb vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_ns ns vss {0.15f*wire_scale}
Cw_pc pc vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_su su vss {0.15f*wire_scale}
Cw_vr vr vss {0.15f*wire_scale}
Cw_vf vf vss {0.15f*wire_scale}
Cw_fastb fastb vss {0.15f*wire_scale}
Cw_tl tl vss {0.15f*wire_scale}
Cw_xa xa vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_cz cz vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_vreg vreg vss {0.15f*wire_scale}

.ends ldo
