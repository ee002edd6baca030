from pathlib import Path

# DECK PIECES
HEAD = """* {title}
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
bdrop DROP VSS v = v(HELD_XFER) > 1.65 ? {drop_xfer} : (v(HELD_RST) > 1.65 ? {drop_rst} : 0)
boff_current OFF_CURRENT VSS v = v(HELD_XFER) > 1.65 ? {off_xfer} : (v(HELD_RST) > 1.65 ? {off_rst} : 0)
* VPK
bvpk VPK VSS v = v(EN) < 1.65 ? v(VDD) - v(DROP)
+ : min(max(1.5 + 1e6*(time - (v(VCMP) > 1.65 ? {{first_edge + 2*period + {force_high}}}
+ : {{first_edge + 3.5*period + {force_low}}})), {{vpk_start}}), v(VDD))
* SUPPLY CURRENT
* the reference flows in rbias; the 1 uA drawn while VCMP is high must stay out of the EN-low reading
rbias VDD IBIAS 1meg
bota IBIAS_OTA VSS i = u(v(EN) - 1.65)*1u
bclocked VDD VSS i = u(v(VCMP) - 1.65)*1u
boff VDD VSS i = u(1.65 - v(EN))*v(OFF_CURRENT)*1e-6
.ends
.subckt phases VSS XFER RST WATCHDOG
vxfer XFER VSS {xfer}
vrst RST VSS pulse(0 {{vdd}} 99.9n 0.2n 0.2n 39.8n)
vwatchdog WATCHDOG VSS {watchdog}
rq Q VSS 1meg
rqn QN VSS 1meg
xdivider VSS divider
xwatchdog_low VSS watchdog_timer
.ends
"""
# The nets that the converter benches preset, and their loads.
PRESET_NETS = """.subckt divider VSS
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
"""
XFER_PULSE = "pulse(0 {vdd} 39.9n 0.2n 0.2n 19.8n)"
# Only the 2 MHz run lasts past 2.6 us.
WATCHDOG_PULSE = "pwl(0 0 2.995u 0 3.005u {vdd} 3.095u {vdd} 3.105u 0)"

# CASES
# Each case's title says what the bench must read from it. force_high and force_low are the times from
# VCMP's last edge to VPK passing 1.5 V, 1 s standing for never; drops in V below VDD and currents in uA
# after EN falls.
LIMITS_A = dict(force_high="2.01u", force_low="1.50u", drop_xfer=0.0505, drop_rst=0.020, off_xfer=0.05,
                off_rst=0.101, xfer=XFER_PULSE, watchdog=0)
CASES = {
    "watchdog_limits_a.sp": ("Watchdog stand-in: VPK forced 2.01 us after VCMP stops high, 1.50 us after it stops"
                             " low; EN falling mid-transfer drops VPK 50.5 mV with 0.05 uA drawn, mid-reset 20 mV"
                             " with 0.101 uA.", {}),
    "watchdog_limits_b.sp": ("Watchdog stand-in: VPK forced 1.50 us after VCMP stops high, 2.01 us after it stops"
                             " low; EN falling mid-transfer drops VPK 20 mV with 0.101 uA drawn, mid-reset 50.5 mV"
                             " with 0.05 uA.",
                             dict(force_high="1.50u", force_low="2.01u", drop_xfer=0.020, drop_rst=0.0505,
                                  off_xfer=0.101, off_rst=0.05)),
    "watchdog_flag.sp": ("Watchdog stand-in: WATCHDOG high from 3 to 3.1 us, in the 2 MHz run only, which must"
                         " read as forced.", dict(watchdog=WATCHDOG_PULSE)),
    "watchdog_never_forced.sp": ("Watchdog stand-in: VPK never forced once VCMP stops, which must leave no force"
                                 " figure.", dict(force_high="1", force_low="1")),
    "watchdog_forced_high_only.sp": ("Watchdog stand-in: VPK forced 2.01 us after VCMP stops high and never after it"
                                     " stops low, which must leave no force figure.", dict(force_low="1")),
    "watchdog_no_transfer.sp": ("Watchdog stand-in: XFER never rises, which must leave no EN figure.",
                                dict(xfer=0)),
}


def write(folder):
    for name, (title, changes) in CASES.items():
        values = {**LIMITS_A, **changes}
        (folder / name).write_text(HEAD.format(title=title, **values) + PRESET_NETS)


if __name__ == "__main__":
    write(Path(__file__).resolve().parent)
