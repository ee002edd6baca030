* a cell written for tests/test_sim_netlist.py with capacitors only
.subckt capacitors A B
Cw1 A B 1.5e-15
.ends capacitors
