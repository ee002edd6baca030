* a cell written for tests/test_sim_netlist.py whose second MOS lost its bulk net
.subckt garbled VDD VSS A Y
Xgood Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xbad Y A VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Cw1 Y VSS 1.5e-15
.ends garbled
