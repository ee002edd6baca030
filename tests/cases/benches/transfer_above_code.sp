* Transfer stand-in: the target at code 40.1, just above code 40's VPK, which the bench must choose.
* Written by transfer_standins.py.
* VPK settles to (I0 + I1 x code + I2 x code^2)/(C1 x F) x (1 + E), with E set for 6, 9.5 and 12 MHz apart.
* Until RAMP's fourth rise it sits a fraction D below that, at the codes named. Where RATIO is above 0, VPK
* starts at the bench's preset and closes on its final value by RATIO each VD50 period.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
xphases VSS phases
rc1 C1 VSS 1meg
vramp RAMP VSS pulse(0 {vdd} {first_edge} 1n 1n {period - 1n} {2*period})
vstep STEP VSS pwl(0 0 {first_edge + 6*period} 0 {first_edge + 6*period + 1n} 1)
bcode CODE VSS v = u(v(TRIM0) - {vdd/2}) + 2*u(v(TRIM1) - {vdd/2}) + 4*u(v(TRIM2) - {vdd/2})
+ + 8*u(v(TRIM3) - {vdd/2}) + 16*u(v(TRIM4) - {vdd/2}) + 32*u(v(TRIM5) - {vdd/2})
bfinal FINAL VSS v = (6e-06 + 6.25e-08*v(CODE) + 0.0*v(CODE)*v(CODE))/(1.06328125e-12*{fcmp})
+ *(1 + ({fcmp < 7e6 ? 0.0 : (fcmp < 11e6 ? 0.0 : 0.0)}))
bshort SHORT VSS v = ({fcmp < 7e6 ? 0.0 : (fcmp < 11e6 ? 0.0 : 0.0)})*1
bvpk VPK VSS v = v(FINAL)*(1 - v(SHORT)*(1 - v(STEP)))
rbias VDD IBIAS 1meg
rota IBIAS_OTA VSS 1meg
.ends
.subckt phases VSS
rq Q VSS 1meg
rqn QN VSS 1meg
xdivider VSS divider
xwatchdog_low VSS watchdog_timer
.ends
.subckt divider VSS
rmaster MASTER VSS 1meg
rmaster_b MASTER_B VSS 1meg
rmaster_hold MASTER_HOLD VSS 1meg
rslave SLAVE VSS 1meg
rslave_hold SLAVE_HOLD VSS 1meg
.ends
.subckt watchdog_timer VSS
rx X VSS 1meg
.ends
* Diode loads of the bench, here as resistors.
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
r1 d s 100k
.ends
