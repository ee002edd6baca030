* fvc stand-in for the EN-rising deck. From EN's rise at 0.3 us IBIAS_OTA sinks 1 uA and an excess of
* 0.746304 uA that falls with a time constant of 0.5 us, 10.1% of 1 uA at 1 us after EN, and the IBIAS pin
* dips by 200 mV at 0.5 us.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
bota IBIAS_OTA VSS i = u(v(EN) - 1.65)*1u*(1 + 0.746304*exp(-(time - 0.3u)/0.5u))
bbias BIAS_TOP VSS v = v(VDD) - 0.2*exp(-((time - 0.5u)/0.1u)^2)
rbias BIAS_TOP IBIAS 1meg
rvpk VPK VSS 1meg
.ends
