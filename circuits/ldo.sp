* Ring supply regulator

.subckt ldo vreg fast vdd vss

* Threshold-difference core: Rdvt carries Vgs(rvt) - Vgs(slvt)
Nbn1 nb nb vss vss nmos_rvt l=40n nfin=3       $ 0.4 uA a fin, where the flavour gap is flat
Nbn2 pc nb ns vss nmos_slvt l=40n nfin=2       $ 2 of 3 fins: a small PTAT term cancels the drift of the rest
Rdvt ns vss {98.5k*res_scale}                 $ 118 mV, 1.2 uA a branch

* Cascoded mirror, self-biased by Rcas
Nbp1 y1 pb vdd vdd pmos_lvt l=100n nfin=8      $ long, 0.15 uA a fin: low gds
Nbc1 nb pc y1 vdd pmos_lvt l=40n nfin=8       $ cascode: nb side sees no supply change
Nbp2 y2 pb vdd vdd pmos_lvt l=100n nfin=8      $ matches Nbp1
Nbc2 pb pc y2 vdd pmos_lvt l=40n nfin=8       $ matches Nbc1
Rcas pb pc {100k*res_scale}                   $ 0.12 V across the mirror devices
Cpb pb vdd {50f*cap_scale}                     $ slows the start-up edge, which stalled the ff time step
Cnb nb vss {50f*cap_scale}                     $ same purpose as Cpb
Cpc pc vss {20f*cap_scale}                     $ same purpose, for the start-up release at -20 C

* Start-up
Rsu vdd su {2meg*res_scale}                   $ 0.35 uA pull-up
Nsu1 su nb vss vss nmos_lvt l=20n nfin=8       $ holds su low once nb is up
Nsu2 pc su vss vss nmos_rvt l=40n nfin=1       $ rvt: no leakage into pc when off
Csu su vss {20f*cap_scale}                     $ slows the release of Nsu2

* Reference output
Nbp3 y3 pb vdd vdd pmos_lvt l=100n nfin=64     $ 9.6 uA: low source impedance for the fast start
Nbc3 vr pc y3 vdd pmos_lvt l=40n nfin=64      $ cascode: holds the ratio to 1% over supply
Rref vr vss {32.85k*res_scale}                $ 9.6 uA into 32.85k gives 0.31 V

* Noise filter, 50 kHz pole
Rflt vr vf {6.4meg*res_scale}                 $ 3.2 us with Cflt
Cflt vf vss {0.5p*cap_scale}                  $ small, so Rref charges it in about 20 ns

* Fast-start switch across Rflt
Nfi1 fastb fast vss vss nmos_lvt l=20n nfin=1  $ minimum: drives two switch gates
Nfi2 fastb fast vdd vdd pmos_lvt l=20n nfin=1  $ minimum
Nfn vr fast vf vss nmos_lvt l=20n nfin=4       $ 4 fins: well under Rref
Nfp vr fastb vf vdd pmos_lvt l=20n nfin=4      $ passes the 0.31 V level

* Error amplifier
Ntail tl nb vss vss nmos_rvt l=40n nfin=21     $ 8.4 uA tail mirrored from Nbn1
Nina xa fb tl vss nmos_slvt l=40n nfin=16      $ slvt, 0.26 uA a fin: tail keeps 0.14 V at 0.31 V input
Ninb gp vf tl vss nmos_slvt l=40n nfin=16      $ matches Nina
Nlda xa xa vdd vdd pmos_lvt l=100n nfin=16     $ long: high output resistance at gp
Nldb gp xa vdd vdd pmos_lvt l=100n nfin=16     $ matches Nlda
Ccomp gp vdd {10p*cap_scale}                  $ dominant pole, and holds the pass gate to vdd at 100 MHz

* Pass device
Npass1 vreg gp vdd vdd pmos_slvt l=40n nfin=1200 $ 4800 fins in four: subthreshold at 3 mA for low gds, 5 mA at ss dropout
Npass2 vreg gp vdd vdd pmos_slvt l=40n nfin=1200 $ see Npass1
Npass3 vreg gp vdd vdd pmos_slvt l=40n nfin=1200 $ see Npass1
Npass4 vreg gp vdd vdd pmos_slvt l=40n nfin=1200 $ see Npass1

* Supply ripple cancellation
Nbp4 vc pb vdd vdd pmos_lvt l=100n nfin=8      $ 1.2 uA bias
Ncd vc vc vss vss nmos_lvt l=40n nfin=1        $ 1 fin: mirror ratio 85 into Ncan
Rcan vc ng {200k*res_scale}                   $ bias feed, corner near 0.8 MHz with Ccan
Ccan vdd ng {1p*cap_scale}                    $ passes the supply ripple to the Ncan gate
Ncan vreg ng vss vss nmos_lvt l=40n nfin=85    $ 100 uA: its gm matches the pass device gds at 3 mA

* Feedback divider and output capacitor
Rfa vreg fb {26.1k*res_scale}                 $ 0.31 V reference to 0.55 V, 9 uA
Cff vreg fb {1p*cap_scale}                    $ lead zero near 6 MHz, holds the margin at light load
Rfb fb vss {33.9k*res_scale}                  $ see Rfa
Cout vreg vss {100p*cap_scale}                $ output pole and the ring current spikes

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
Cw_fb fb vss {0.15f*wire_scale}
Cw_vc vc vss {0.15f*wire_scale}
Cw_ng ng vss {0.15f*wire_scale}
Cw_vreg vreg vss {0.15f*wire_scale}

.ends ldo
