* C1's slope on the ramps after VCMP returns from a stall with VD50 high, against the ramp before it, code 32
.lib cornerMOShv.lib MOSCORNER
.lib cornerCAP.lib CAPCORNER
.temp TEMPVAL
.param vdd=3.3 ibias_scale=SCALEVAL
.param period={1/9.5e6} first=20n stall=1.6u
.param resume={first + 2*period + stall}
.include NETLIST
vdd vdd 0 {vdd}
ibias ibias 0 {1u*ibias_scale}
vtrim5 trim5 0 {vdd}
xdut vdd 0 vcmp vdd 0 0 0 0 0 trim5 ibias vpk ibias_ota fvc
* VCMP: two periods, its third rising edge held high for the stall, then it falls and runs on
* The three sources sit in series and never overlap.
vbefore vcmp stall_top pulse(0 {vdd} {first - 0.5n} 1n 1n {period/2 - 1n} {period} 2)
vstall stall_top after_top pulse(0 {vdd} {first + 2*period - 0.5n} 1n 1n {stall - 1n} 1)
vafter after_top 0 pulse(0 {vdd} {resume + period/2 - 0.5n} 1n 1n {period/2 - 1n} {period})
* VALUES FOR THE CONTROL SCRIPT
vperiod period_value 0 {period}
vedge edge_value 0 {first + 2*period}
vresume resume_value 0 {resume}
* cfc_ota's IBIAS diode, four units, into which IBIAS_OTA sinks
xota_1a ota_1 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ibias_ota ibias_ota ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ibias_ota ibias_ota ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ibias_ota ibias_ota ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ibias_ota ibias_ota ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* PRESETS
* as the sign-off bench: C1 empty, C2 at its 9.5 MHz peak, the divider with VD50 low, the running timer reset
.ic v(vpk)=0.842 v(xdut.c1)=0
.ic v(xdut.xphasesSEPq)=0 v(xdut.xphasesSEPqn)={vdd}
.ic v(xdut.xphasesSEPxdividerSEPmaster)={vdd} v(xdut.xphasesSEPxdividerSEPmaster_b)=0
.ic v(xdut.xphasesSEPxdividerSEPmaster_hold)={vdd} v(xdut.xphasesSEPxdividerSEPslave)={vdd}
.ic v(xdut.xphasesSEPxdividerSEPslave_hold)={vdd} v(xdut.xphasesSEPxwatchdog_lowSEPx)=0
.option reltol=1e-4 abstol=1e-13 method=gear
.tran 0.5n {resume + 8.3*period} 0 0.5n
.control
set num_threads=1
run
* SLOPES
* Each slope is C1's rise over the middle half of a ramp. The ramp before the stall starts at the third
* rising edge. After the return, ramp k starts at the rising edge 2k - 1 periods after the first one.
let period = v(period_value)[0]
let edge = v(edge_value)[0]
let t1 = edge + period/4
let t2 = edge + 3*period/4
meas tran c1_start find v(xdut.c1) at=$&t1
meas tran c1_end find v(xdut.c1) at=$&t2
let slope_before = (c1_end - c1_start)/(t2 - t1)
meas tran ibias_before find v(ibias) at=$&t1
let resume = v(resume_value)[0]
meas tran c1_peak max v(xdut.c1) from=$&edge to=$&resume
foreach ramp 1 2 3 4
  let edge = resume + period/2 + (2*$ramp - 1)*period
  let t1 = edge + period/4
  let t2 = edge + 3*period/4
  meas tran c1_start find v(xdut.c1) at=$&t1
  meas tran c1_end find v(xdut.c1) at=$&t2
  let slope_error_{$ramp}_pct = 100*((c1_end - c1_start)/(t2 - t1)/slope_before - 1)
  meas tran ibias_mid find v(ibias) at=$&t1
  let ibias_shift_{$ramp}_mv = 1000*(ibias_mid - ibias_before)
end
let slope_before_v_per_us = slope_before/1e6
print slope_before_v_per_us c1_peak
print slope_error_1_pct slope_error_2_pct slope_error_3_pct slope_error_4_pct
print ibias_shift_1_mv ibias_shift_2_mv ibias_shift_3_mv ibias_shift_4_mv
.endc
.end
