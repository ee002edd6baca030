* Trim stand-in: a step of 0.7 LSB into code 32, the carry, and of 1.3 LSB into code 33.
* Written by trim_standins.py.
* The code is read from TRIM0 to TRIM5, and IRP = 6 uA + 62.5 nA x (code + small at or above
* code_small + large at or above code_large), times (1 - slope x V(IRP)), while EN and RAMP are high.
.subckt trim_dac VDD VSS IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RAMP RAMP_B IRP IBIAS_PHASES IBIAS_OTA
rbias VDD IBIAS 1meg
bcode CODE VSS v = u(v(TRIM0) - 1.65) + 2*u(v(TRIM1) - 1.65) + 4*u(v(TRIM2) - 1.65)
+ + 8*u(v(TRIM3) - 1.65) + 16*u(v(TRIM4) - 1.65) + 32*u(v(TRIM5) - 1.65)
bon ON VSS v = u(v(EN) - 1.65)*u(v(RAMP) - 1.65)
bslope SLOPE VSS v = 0 + (0 - 0)*v(CODE)/63
birp VDD IRP i = v(ON)*(6e-06 + 62.5e-9*(v(CODE) + -0.3*u(v(CODE) - 32 + 0.5)
+ + 0.3*u(v(CODE) - 33 + 0.5)))*(1 - v(SLOPE)*v(IRP))
* the copies follow the reference, which flows in rbias
bphases IBIAS_PHASES VSS i = u(v(EN) - 1.65)*1.0*0.5*(v(VDD) - v(IBIAS))/1meg
bota IBIAS_OTA VSS i = u(v(EN) - 1.65)*1.0*(v(VDD) - v(IBIAS))/1meg
boff VDD VSS i = (1 - u(v(EN) - 1.65))*0
.ends
* Diode loads of the bench, here as resistors.
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 100k
.ends
