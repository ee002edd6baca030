* cells written for tests/test_sim_netlist.py, in the form of Magic's extraction
.subckt parallel VDD VSS A Y other
* three identical copies
Xsame1 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xsame2 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xsame3 Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
* one copy for each difference from Xsame1
Xdrain other A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xgate Y other VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xsource Y A other VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xbulk Y A VSS other sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xwidth Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1.1u l=0.45u pre_layout=0
Xlength Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
Xfingers Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0 ng=2
Xarea Y A VSS VSS sg13_hv_nmos ad=0.35p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
Xlayout Y A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=1
Xmodel Y A VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
* source and drain swapped, symmetric, so it joins Xsame1
Xswapped VSS A Y VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
* a pair with unequal source and drain, one of them swapped, which stay apart
Xuneven Y A VDD VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.45u pre_layout=0
Xuneven_swapped VDD A Y VDD sg13_hv_pmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.45u pre_layout=0
* equal areas with unequal perimeters, one of them swapped, which stay apart
Xperimeter Y A VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.7u w=1u l=0.5u pre_layout=0
Xperimeter_swapped VDD A Y VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.7u w=1u l=0.5u pre_layout=0
* copies that carry m already
Xcarried1 Y A VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0 m=2
Xcarried2 Y A VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0 m=3
* a dummy with all four terminals on VDD, and one with its gate apart
Xdummy VDD VDD VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.88667n ps=7.16826m w=1u l=10u pre_layout=0
Xtied VDD A VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
* capacitors, two MIM units of which one is shorted
X20 Y VSS cap_cmim l=7.795u w=7.795u
X21 VSS VSS cap_cmim l=7.795u w=7.795u
Cw1 Y VSS 1.5e-15
Cw2 A Y 2.25e-16
Cw3 A VSS 3.1e-15
.ends parallel
