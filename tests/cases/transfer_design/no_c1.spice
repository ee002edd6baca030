* Written by make_standins.py beside this file.
* Period stand-in without C1, which must give no reading.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
* RAMP: half way up 3 ns after the edge, half way down 0.5 ns short of one period later
vramp RAMP VSS pulse(0 {vdd} {first_edge + 2.8n} 0.4n 0.4n {period - 0.9n} {2*period})
* XFER: rising 6 ns after the edge one period on, with 1 ns edges
vxfer XFER VSS pulse(0 {vdd} {first_edge + period + 6n} 1n 1n 10n {2*period})
vrst RST VSS 0
* VPK: the level at the period's end, a dip of 40 mV for 20 ns after XFER, and 0.06% less before the
* last period
.param level={8.6e6*(period - 3.5n) - 10.1m - 20m - 26.2m}
.param last_mean={level - 40m*20n/(2*period)}
vlevel VPK_LEVEL VSS {level}
vdip VPK_DIP VPK_LEVEL pulse(0 -40m {first_edge + period + 20n} 1n 1n 19n {2*period})
vstep VPK_STEP VPK_DIP pwl(0 {-6e-4*last_mean} {first_edge + 2*(periods - 1)*period + 2.95n} {-6e-4*last_mean}
+ {first_edge + 2*(periods - 1)*period + 3.05n} 0)
rvpk VPK_STEP VPK 1
* IBIAS: 2.45 V with the bench's 1 uA drawn, and 20 mV higher for 30 ns from 10 ns after each edge
vtop BIAS_TOP VSS pulse(2.55 2.57 {first_edge + 9.5n} 1n 1n 29n {2*period})
rbias BIAS_TOP IBIAS 100k
* the nodes that the decks preset
rq xphases_q VSS 1meg
rqn xphases_qn VSS 1meg
rmaster xphases_xdivider_master VSS 1meg
rmaster_b xphases_xdivider_master_b VSS 1meg
rmaster_hold xphases_xdivider_master_hold VSS 1meg
rslave xphases_xdivider_slave VSS 1meg
rslave_hold xphases_xdivider_slave_hold VSS 1meg
rtimer xphases_xwatchdog_low_x VSS 1meg
rota VDD IBIAS_OTA 1meg
.ends
