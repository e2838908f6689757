* Corrector stand-in for the edge noise of tb_dcc
* The ramp node is pulled through Ra1 toward 0 while ref_in is high and
* toward 1.5 vdd while it is low. Only Ra1 is noisy at the ramp node.
.subckt dcc ref_in en ref vint vdd vss
Rin ref_in vss 1meg
Ren en vss 1meg
Rvint vint vss 1meg

* drive of the ramp node
Bdrive drive vss V = 1.5*({vdd} - V(ref_in))
Ra1 drive a1 10k
Ca1 a1 vss 20f

* 50% output, a little after the input
Vout out vss PULSE(0 {vdd} 1.05n 5p 5p 1.995n 4n)
Rout out ref 100
.ends dcc
