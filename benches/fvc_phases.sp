* fvc_phases timing at one VCMP frequency and duty, then the watchdog after VCMP stops
* STIMULUS
* EN rises at 100 ns and the bias line settles before the first VCMP edge at 2 us.
* VCMP stops after its sixth rising edge at duty 0.2 and its seventh at duty 0.8, high at
* 6 MHz and low at 12 MHz, so the four runs of a corner stop both watchdog timers at both levels.
.param period={1/fcmp} first_edge=2u
.param edges={duty > 0.5 ? 7 : 6}
.param last_edge={first_edge + (edges - 1)*period}
.param stop_time={fcmp < 9e6 ? last_edge + duty*period/2 : last_edge + duty*period + (1 - duty)*period/2}
.param stop_level={fcmp < 9e6 ? vdd : 0}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
* the reference sinks the phase generator's share of IBIAS out of the pin
ibias ibias 0 {0.5u*ibias_scale}
vpulse vcmp_running 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {duty*period - 1n} {period})
bvcmp vcmp 0 v = time < stop_time ? v(vcmp_running) : stop_level
xdut vdd 0 vcmp en ibias vd50 ramp ramp_b xfer xfer_b rst watchdog fvc_phases
* LOADS
* Steering gates, transfer gate and reset switch with their wiring, until fvc is drawn.
cramp ramp 0 20f
cramp_b ramp_b 0 20f
cxfer xfer 0 20f
cxfer_b xfer_b 0 20f
crst rst 0 20f
* TIMES FOR THE CONTROL SCRIPT
vperiod period_value 0 {period}
vfirst first_value 0 {first_edge}
vlast last_value 0 {last_edge}
vhalf half_value 0 {vdd/2}
* At reltol 1e-3 and trapezoidal integration some corners stopped on a too-small time step at a
* VCMP edge. Gear at reltol 1e-4 and abstol 1e-13 ran every corner and case.
.option reltol=1e-4 abstol=1e-13 method=gear
* A 5 ns step limit in place of the 0.5 ns that the print step set moved no row's figure by a tenth of its
* margin and took less than half the CPU, much of it saved in the 2 us before the first edge (doc/runs.md).
.tran 0.5n {last_edge + 2u} 0 5n
.control
set num_threads=1
run
let period = v(period_value)[0]
let half = v(half_value)[0]
let last = v(last_value)[0]
* the ramp under test runs from the third VCMP edge to the fourth
let third = v(first_value)[0] + 2*period
let fourth = third + period
let fifth = fourth + period
let before_third = third - period/2
let before_fourth = fourth - period/2
let before_fifth = fifth - period/2
* EDGES
meas tran ramp_rise when v(ramp)=$&half rise=1 td=$&before_third
meas tran ramp_fall when v(ramp)=$&half fall=1 td=$&before_fourth
meas tran ramp_b_fall when v(ramp_b)=$&half fall=1 td=$&before_third
meas tran ramp_b_rise when v(ramp_b)=$&half rise=1 td=$&before_fourth
meas tran xfer_rise when v(xfer)=$&half rise=1 td=$&before_fourth
meas tran xfer_fall when v(xfer)=$&half fall=1 td=$&before_fourth
meas tran xfer_b_fall when v(xfer_b)=$&half fall=1 td=$&before_fourth
meas tran xfer_b_rise when v(xfer_b)=$&half rise=1 td=$&before_fourth
meas tran rst_rise when v(rst)=$&half rise=1 td=$&before_fourth
meas tran rst_fall when v(rst)=$&half fall=1 td=$&fourth
meas tran next_ramp_rise when v(ramp)=$&half rise=1 td=$&before_fifth
meas tran next_ramp_b_fall when v(ramp_b)=$&half fall=1 td=$&before_fifth
meas tran watchdog_rise when v(watchdog)=$&half rise=1 td=$&last
meas tran charge integ i(vdd) from=$&third to=$&fifth
* FIGURES
* The transfer gate conducts while either XFER or XFER_B is active, and the steering side of C1
* while either ramp line is, so each gap runs from the later edge to the earlier one.
let ramp_stop = (ramp_fall + ramp_b_rise + abs(ramp_fall - ramp_b_rise))/2
let xfer_start = (xfer_rise + xfer_b_fall - abs(xfer_rise - xfer_b_fall))/2
let xfer_stop = (xfer_fall + xfer_b_rise + abs(xfer_fall - xfer_b_rise))/2
let next_start = (next_ramp_rise + next_ramp_b_fall - abs(next_ramp_rise - next_ramp_b_fall))/2
let ramp_error_ns = 1e9*(ramp_fall - ramp_rise - period)
let ramp_b_error_ns = 1e9*(ramp_b_rise - ramp_b_fall - period)
let gap_ramp_xfer_ns = 1e9*(xfer_start - ramp_stop)
let xfer_ns = 1e9*(xfer_fall - xfer_rise)
let gap_xfer_rst_ns = 1e9*(rst_rise - xfer_stop)
let rst_ns = 1e9*(rst_fall - rst_rise)
let rst_spare_ns = 1e9*(next_start - rst_fall)
let watchdog_us = 1e6*(watchdog_rise - last)
let charge_pc = -1e12*charge
let idd_ua = charge_pc/(2*period*1e6)
print ramp_error_ns
print ramp_b_error_ns
print gap_ramp_xfer_ns
print xfer_ns
print gap_xfer_rst_ns
print rst_ns
print rst_spare_ns
print watchdog_us
print charge_pc
print idd_ua
.endc
.end
