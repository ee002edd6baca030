* An OTA with -2 mV of input offset, open-loop gain 1e7.
.subckt cfc_ota VDD VSS INP INN OUT EN IBIAS
voffset inp_shifted INP -2m
gstage VSS OUT inp_shifted INN 10u
rout OUT VSS 1e12
rbias VDD IBIAS 1meg
.ends
