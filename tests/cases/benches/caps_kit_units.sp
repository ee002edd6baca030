* fvc_caps of kit capacitors, ten units on C1 and three on C2, as in the schematic.
.subckt fvc_caps C1 C2 VSS
XC1_0 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_1 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_2 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_3 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_4 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_5 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_6 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_7 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_8 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC1_9 C1 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC2_0 C2 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC2_1 C2 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
XC2_2 C2 VSS cap_cmim w=7.795e-6 l=7.795e-6 m=1
.ends
