* Watchdog stand-in: VPK never forced once VCMP stops, which must leave no force figure.
* Written by watchdog_standins.py.
* XFER is high from 40 to 60 ns and RST from 100 to 140 ns, once. With EN high, VPK holds its preset until
* it rises at 1 V/us through 1.5 V, at a time counted from VCMP's rising edge at first_edge + 2 periods
* while VCMP is high and from its falling edge at first_edge + 3.5 periods while it is low.
* With EN low, VPK sits below VDD and VDD carries a current, each set by the pulse that EN fell in;
* outside both pulses, VPK sits at VDD and nothing is drawn.
.subckt fvc VDD VSS VCMP EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VPK IBIAS_OTA
xphases VSS XFER RST WATCHDOG phases
rc1 C1 VSS 1meg
* HELD_XFER and HELD_RST follow XFER and RST while EN is high and hold once it falls.
bheld_xfer VSS HELD_XFER i = u(v(EN) - 1.65)*1m*(v(XFER) - v(HELD_XFER))
cheld_xfer HELD_XFER VSS 1p
rheld_xfer HELD_XFER VSS 1g
bheld_rst VSS HELD_RST i = u(v(EN) - 1.65)*1m*(v(RST) - v(HELD_RST))
cheld_rst HELD_RST VSS 1p
rheld_rst HELD_RST VSS 1g
* drop in V and current in uA once EN is low
bdrop DROP VSS v = v(HELD_XFER) > 1.65 ? 0.0505 : (v(HELD_RST) > 1.65 ? 0.02 : 0)
boff_current OFF_CURRENT VSS v = v(HELD_XFER) > 1.65 ? 0.05 : (v(HELD_RST) > 1.65 ? 0.101 : 0)
* VPK
bvpk VPK VSS v = v(EN) < 1.65 ? v(VDD) - v(DROP)
+ : min(max(1.5 + 1e6*(time - (v(VCMP) > 1.65 ? {first_edge + 2*period + 1}
+ : {first_edge + 3.5*period + 1})), {vpk_start}), v(VDD))
* SUPPLY CURRENT
* the reference flows in rbias; the 1 uA drawn while VCMP is high must stay out of the EN-low reading
rbias VDD IBIAS 1meg
bota IBIAS_OTA VSS i = u(v(EN) - 1.65)*1u
bclocked VDD VSS i = u(v(VCMP) - 1.65)*1u
boff VDD VSS i = u(1.65 - v(EN))*v(OFF_CURRENT)*1e-6
.ends
.subckt phases VSS XFER RST WATCHDOG
vxfer XFER VSS pulse(0 {vdd} 39.9n 0.2n 0.2n 19.8n)
vrst RST VSS pulse(0 {vdd} 99.9n 0.2n 0.2n 39.8n)
vwatchdog WATCHDOG VSS 0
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
