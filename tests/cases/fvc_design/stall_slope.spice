* fvc stand-in for the stall deck. C1 rises at 7.5 V/us from each VCMP rising edge, 0.06% faster from seven
* periods after VCMP returns, which falls between ramps 3 and 4, and the IBIAS pin sits 20 mV lower from
* then on.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
* ngspice writes a B-source's {expression} into it without parentheses, so each is bracketed.
bedge EDGE VSS v = time < ({resume}) ? ({first}) + ({period})*floor((time - ({first}))/({period}))
+ : ({resume + period/2}) + ({period})*floor((time - ({resume + period/2}))/({period}))
redge EDGE VSS 1
bramp RAMP VSS v = 7.5e6*(time - v(EDGE))*(1 + 6e-4*u(time - ({resume + 7*period})))
rc1 RAMP C1 1
bbias BIAS_TOP VSS v = v(VDD) - 0.02*u(time - ({resume + 7*period}))
rbias BIAS_TOP IBIAS 1meg
rvpk VPK VSS 1meg
rota VDD IBIAS_OTA 1meg
* the nodes that the deck presets
rq xphases_q VSS 1meg
rqn xphases_qn VSS 1meg
rmaster xphases_xdivider_master VSS 1meg
rmaster_b xphases_xdivider_master_b VSS 1meg
rmaster_hold xphases_xdivider_master_hold VSS 1meg
rslave xphases_xdivider_slave VSS 1meg
rslave_hold xphases_xdivider_slave_hold VSS 1meg
rtimer xphases_xwatchdog_low_x VSS 1meg
.ends
