* Source and drain junctions of every FinFET
* Each source or drain is the diffusion between two gates: 34 nm long (the
* 54 nm gate pitch less the 20 nm gate, ASAP7 Design Rule Manual, section 3.4,
* GATE.S.1 and GATE.W.1) and one 27 nm fin pitch wide for each fin (section 3.3,
* FIN.S.1). A folded layout shares each diffusion between the two fingers beside
* it, so every terminal carries half of one: per fin 27 nm x 17 nm of area and
* 27 nm of perimeter, plus 34 nm of perimeter for the terminal. The perimeter
* counts the gate edges too, because the cards leave the gate-edge junction
* (cjswgs) and the outer fringe (cfs, cfd) at zero. The junction parameters
* themselves are the BSIM-CMG defaults (cjs 0.5 fF/um^2, cjsws 0.5 fF/um).
.param fin_area=459e-18 fin_edge=27n end_edge=34n
