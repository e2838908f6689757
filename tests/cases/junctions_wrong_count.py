"""Deck string with a wrong fin count"""

LOAD = """Nbad_{name} vmid {node} vmid 0 nmos_lvt l=20n nfin=4 asej={{8*fin_area}} adej={{4*fin_area}} psej={{4*fin_edge+end_edge}} pdej={{4*fin_edge+end_edge}}
"""
