* fvc_caps of plain capacitors with the plates swapped, C1 300 fF and C2 1000 fF to VSS, 5 fF between the plates.
.subckt fvc_caps C1 C2 VSS
cplate_c1 C1 VSS 300f
cplate_c2 C2 VSS 1000f
ccoupling C1 C2 5f
.ends
