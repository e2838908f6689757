* Quadrature output buffer

.subckt obuf in out vdd vss

* Couple and self-bias
Cc in x {2f*cap_scale}                                   $ 2 fF: x keeps about 85% of the ring swing
Rfb x n1 {1meg*res_scale}                                $ 1 MOhm: bias time constant near 2.5 ns, about 28 mV of tilt on x
Nn1 n1 x vss vss nmos_lvt l=20n nfin=3                   $ 3 fins: input load against delay mismatch
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=4                   $ 4 fins: n1 edges symmetric for equal duty

* Drive the sampler
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=5                  $ 5 fins: fanout near 2 from stage 1
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=6                  $ 6 fins: balances the rise against Nn2
Nn3 out n2 vss vss nmos_lvt l=20n nfin=15                $ 15 fins: fall under 20 ps into the sampler at ss with wires doubled
Np3 out n2 vdd vdd pmos_lvt l=20n nfin=16                $ 16 fins: rise under 20 ps into the sampler at ss with wires doubled

* Add wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
.ends obuf

* Unused ring taps get the same chain without the sampler, so their input load matches.
.subckt obuf_dummy in vdd vss

* Couple and self-bias
Cc in x {2f*cap_scale}                                   $ same as obuf
Rfb x n1 {1meg*res_scale}                                $ same as obuf
Nn1 n1 x vss vss nmos_lvt l=20n nfin=3                   $ same as obuf
Np1 n1 x vdd vdd pmos_lvt l=20n nfin=4                   $ same as obuf

* Copy the later stages for the same Miller load on x
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=5                  $ same as obuf
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=6                  $ same as obuf
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=15                 $ same as obuf, output unloaded
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=16                 $ same as obuf, output unloaded

* Add wire loads
Cw_x x vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
.ends obuf_dummy
