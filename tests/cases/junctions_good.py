"""Deck strings with junction areas"""

LOAD = """Nload_{name} vmid {node} vmid 0 nmos_lvt l=20n nfin=40 asej={{40*fin_area}} adej={{40*fin_area}} psej={{40*fin_edge+end_edge}} pdej={{40*fin_edge+end_edge}}
Cload_{name} {node} 0 {{2f*wire_scale}}
"""

BUFFER = (
    "Nbuf out in vss vss nmos_lvt l=20n nfin=2 asej={{2*fin_area}} adej={{2*fin_area}} psej={{2*fin_edge+end_edge}} pdej={{2*fin_edge+end_edge}}\n"
)
