* Written by make_standins.py beside this file.
* Junction stand-in: C1 is 1000 fF and 6 fF more per volt, so a ramp to 4/3, 0.842 and 2/3 V sees 1004,
* 1002.5263 and 1002 fF.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
* C1: 1000 fF and 6 fF more per volt, RAMP, XFER and RST low
cjunction C1 VSS C='1e-12 + 6e-15*v(C1)'
rramp RAMP VSS 1meg
rxfer XFER VSS 1meg
rrst RST VSS 1meg
rvpk VPK VSS 1meg
rbias VDD IBIAS 1meg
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
