* A single stage of Gm = -10 uS into 1 Gohm, its inputs swapped.
.subckt cfc_ota VDD VSS INP INN OUT EN IBIAS
gstage VSS OUT INN INP 10u
rout OUT VSS 1g
rbias VDD IBIAS 1meg
.ends
