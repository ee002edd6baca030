from pathlib import Path

# DECK PIECES
HEAD = """* {title}
* Written by phases_standins.py.
* Edges follow the bench's stimulus: a ramp starts 1 ns after each odd VCMP edge, and times are
* offsets in ns from the nominal end of the ramp, one VCMP period later.
.subckt fvc_phases VDD VSS VCMP EN IBIAS VD50 RAMP RAMP_B XFER XFER_B RST WATCHDOG
.param start={{first_edge + 1n}} cycle={{2*period}}
"""
BODY = """vramp RAMP VSS pulse(0 {{vdd}} {{start - 0.1n}} 0.2n 0.2n {{period {er:+}n - 0.2n}} {{cycle}})
vramp_b RAMP_B VSS pulse({{vdd}} 0 {{start {fb:+}n - 0.1n}} 0.2n 0.2n {{period {eb:+}n - 0.2n}} {{cycle}})
{xfer}{rst}{watchdog}rvd50 VD50 VSS 1meg
iload VDD VSS 1u
rbias VDD IBIAS 1meg
.ends
"""
XFER = """vxfer XFER VSS pulse(0 {{vdd}} {{start + period + {xr}n - 0.1n}} 0.2n 0.2n {{{wx}n - 0.2n}} {{cycle}})
vxfer_b XFER_B VSS pulse({{vdd}} 0 {{start + period + {xbr}n - 0.1n}} 0.2n 0.2n {{{wxb}n - 0.2n}} {{cycle}})
"""
STUCK = """vxfer XFER VSS 0
vxfer_b XFER_B VSS {vdd}
"""
WATCHDOG = """vwatchdog WATCHDOG VSS pwl(0 0 {{last_edge + {wd} - 0.1n}} 0 {{last_edge + {wd} + 0.1n}} {{vdd}})
"""
QUIET = """vwatchdog WATCHDOG VSS 0
"""
RST = """vrst RST VSS pulse(0 {{vdd}} {{start + period + {rr}n - 0.1n}} 0.2n 0.2n {{{wr}n - 0.2n}} {{cycle}})
"""
# CASES
# Offsets in ns: er and eb are the RAMP and RAMP_B width errors, fb the lead of RAMP_B's fall,
# xr and xbr the starts of XFER and XFER_B after the ramp's nominal end, wx and wxb their widths,
# rr and wr the start and width of RST; wd is the watchdog time after the last VCMP edge.
CASES = {
    "phases_order_a.sp": ("Phase timing stand-in: RAMP stops last, XFER_B starts first and ends last.",
                          dict(er=0.10, eb=-0.05, fb=0.02, xr=3.0, wx=10.0, xbr=2.5, wxb=10.8, rr=16.0, wr=30.0, wd="1.1u")),
    "phases_order_b.sp": ("Phase timing stand-in: RAMP_B stops last, XFER starts first and ends last, RAMP_B leads the next ramp.",
                          dict(er=-0.05, eb=0.20, fb=-0.10, xr=2.5, wx=11.0, xbr=3.0, wxb=10.0, rr=16.0, wr=30.0, wd="1.2u")),
    "phases_limits_a.sp": ("Phase timing stand-in: ramp error 0.31 ns, gaps 0.99 ns, XFER 14.01 ns, RST 19.99 ns, watchdog 1.51 us.",
                           dict(er=0.31, eb=-0.31, fb=0.0, xr=1.30, wx=14.01, xbr=1.30, wxb=14.01, rr=16.30, wr=19.99, wd="1.51u")),
    "phases_limits_b.sp": ("Phase timing stand-in: ramp error -0.31 ns, XFER 5.99 ns, RST ends 4.99 ns before the next ramp at 12 MHz, watchdog 0.69 us.",
                           dict(er=-0.31, eb=0.31, fb=0.0, xr=2.31, wx=5.99, xbr=2.31, wxb=5.99, rr=10.30, wr=68.043333, wd="0.69u")),
    "phases_no_transfer.sp": ("Phase timing stand-in: XFER never pulses.",
                              dict(er=0.0, eb=0.0, fb=0.0, rr=16.0, wr=30.0, wd="1.0u")),
    "phases_no_watchdog.sp": ("Phase timing stand-in: WATCHDOG never rises.",
                              dict(er=0.0, eb=0.0, fb=0.0, xr=2.0, wx=10.0, xbr=2.0, wxb=10.0, rr=14.0, wr=30.0)),
}
# WRITING
folder = Path(__file__).resolve().parent
for name, (title, values) in CASES.items():
    xfer = XFER.format(**values) if "xr" in values else STUCK
    watchdog = WATCHDOG.format(**values) if "wd" in values else QUIET
    text = HEAD.format(title=title) + BODY.format(xfer=xfer, rst=RST.format(**values), watchdog=watchdog, **values)
    (folder / name).write_text(text)
