* cint of one plain 10 pF capacitor.
.subckt cint VCNTL VSS
cint VCNTL VSS 10p
.ends
