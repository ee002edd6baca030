* A stand-in under another name, so that the bench's cfc_ota is missing.
.subckt other_ota VDD VSS INP INN OUT EN IBIAS
gstage VSS OUT INP INN 10u
rout OUT VSS 1g
.ends
