* A single stage of Gm = 10 uS into 1 Tohm, 140 dB, far above cfc_ota's output resistance.
.subckt cfc_ota VDD VSS INP INN OUT EN IBIAS
gstage VSS OUT INP INN 10u
rout OUT VSS 1e12
rbias VDD IBIAS 1meg
.ends
