* Written by make_standins.py beside this file.
* Garbled stand-in: a device of no known model, which ngspice must refuse.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
xbroken C1 VSS no_such_model w=1u
rvpk VPK VSS 1meg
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
