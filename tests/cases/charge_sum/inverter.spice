* An extracted inverter with 3 fF of wiring on its output and 1 fF between input and output.
.subckt dut VDD VSS A Y
X0 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u
X1 Y A VDD VDD sg13_hv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=1u
C0 Y VSS 3f
C1 A Y 1f
.ends
