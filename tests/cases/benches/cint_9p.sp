* cint of one plain 9 pF capacitor.
.subckt cint VCNTL VSS
cint VCNTL VSS 9p
.ends
