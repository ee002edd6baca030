* Phase timing stand-in: RAMP_B stops last, XFER starts first and ends last, RAMP_B leads the next ramp.
* Written by phases_standins.py.
* Edges follow the bench's stimulus: a ramp starts 1 ns after each odd VCMP edge, and times are
* offsets in ns from the nominal end of the ramp, one VCMP period later.
.subckt fvc_phases VDD VSS VCMP EN IBIAS VD50 RAMP RAMP_B XFER XFER_B RST WATCHDOG
.param start={first_edge + 1n} cycle={2*period}
vramp RAMP VSS pulse(0 {vdd} {start - 0.1n} 0.2n 0.2n {period -0.05n - 0.2n} {cycle})
vramp_b RAMP_B VSS pulse({vdd} 0 {start -0.1n - 0.1n} 0.2n 0.2n {period +0.2n - 0.2n} {cycle})
vxfer XFER VSS pulse(0 {vdd} {start + period + 2.5n - 0.1n} 0.2n 0.2n {11.0n - 0.2n} {cycle})
vxfer_b XFER_B VSS pulse({vdd} 0 {start + period + 3.0n - 0.1n} 0.2n 0.2n {10.0n - 0.2n} {cycle})
vrst RST VSS pulse(0 {vdd} {start + period + 16.0n - 0.1n} 0.2n 0.2n {30.0n - 0.2n} {cycle})
vwatchdog WATCHDOG VSS pwl(0 0 {last_edge + 1.2u - 0.1n} 0 {last_edge + 1.2u + 0.1n} {vdd})
rvd50 VD50 VSS 1meg
iload VDD VSS 1u
rbias VDD IBIAS 1meg
.ends
