* C1 and VPK over the last VD50 period of a long run at FREQVAL Hz and code CODEVAL, with the sign-off bench's presets
.lib cornerMOShv.lib MOSCORNER
.lib cornerCAP.lib CAPCORNER
.temp TEMPVAL
.param vdd=3.3 ibias_scale=SCALEVAL
.param fcmp=FREQVAL code=CODEVAL first_edge=20n periods=24
.param period={1/fcmp}
.include NETLIST
* STIMULUS
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias ibias 0 {1u*ibias_scale}
vcmp vcmp 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period/2 - 1n} {period})
* TRIM0 is the least bit of code
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5 trim5 0 {vdd*floor(code/32)}
xdut vdd 0 vcmp en trim0 trim1 trim2 trim3 trim4 trim5 ibias vpk ibias_ota fvc
* LOADS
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
* as the sign-off bench: C1 empty, C2 at 8 uA/(1 pF x F), the divider with VD50 low, the running timer reset
.ic v(vpk)={8e-6/(1e-12*fcmp)} v(xdut.c1)=0
.ic v(xdut.xphasesSEPq)=0 v(xdut.xphasesSEPqn)={vdd}
.ic v(xdut.xphasesSEPxdividerSEPmaster)={vdd} v(xdut.xphasesSEPxdividerSEPmaster_b)=0
.ic v(xdut.xphasesSEPxdividerSEPmaster_hold)={vdd} v(xdut.xphasesSEPxdividerSEPslave)={vdd}
.ic v(xdut.xphasesSEPxdividerSEPslave_hold)={vdd} v(xdut.xphasesSEPxwatchdog_lowSEPx)=0
* VALUES FOR THE CONTROL SCRIPT
.csparam supply={vdd}
.csparam period_s={period}
.csparam edge_first={first_edge}
.csparam read_periods={periods}
.csparam code_value={code}
.csparam fcmp_value={fcmp}
* gear at reltol 1e-4 and a 5 ns step limit, as the sign-off bench
.option reltol=1e-4 abstol=1e-13 method=gear
.tran 0.5n {first_edge + (2*periods + 0.25)*period} 0 5n
.control
set num_threads=1
run
let half = supply/2
set half = "$&half"
let tenth = supply/10
set tenth = "$&tenth"
let before = read_periods - 1
let after = read_periods + 1
* EDGES
* RAMP rises once in each VD50 period, so its rise number n opens period n.
meas tran rise_before when v(xdut.ramp)=$half rise=$&before
meas tran fall_before when v(xdut.ramp)=$half fall=$&before
meas tran rise_last when v(xdut.ramp)=$half rise=$&read_periods
meas tran fall_last when v(xdut.ramp)=$half fall=$&read_periods
meas tran rise_after when v(xdut.ramp)=$half rise=$&after
* XFER's first tenth of VDD, where its coupling into C1 has barely begun
meas tran xfer_before when v(xdut.xfer)=$tenth td=$&fall_before rise=1
meas tran xfer_last when v(xdut.xfer)=$tenth td=$&fall_last rise=1
* READINGS
* C1's start and VPK's end are read 1 ns before the VCMP edges that open the last period and the next one,
* after the reset and before any edge of the ramp's start.
let t_start = edge_first + 2*(read_periods - 1)*period_s - 1e-9
let t_end = edge_first + 2*read_periods*period_s - 1e-9
let t_quarter = rise_last + (fall_last - rise_last)/4
let t_half = rise_last + (fall_last - rise_last)/2
let t_three_quarters = rise_last + 3*(fall_last - rise_last)/4
* meas takes a time as text of six digits, up to 5 ps off. The slopes use the times as meas reads them.
set quarter = "$&t_quarter"
set half_way = "$&t_half"
set three_quarters = "$&t_three_quarters"
let t_quarter = $quarter
let t_half = $half_way
let t_three_quarters = $three_quarters
meas tran c1_start find v(xdut.c1) at=$&t_start
meas tran c1_quarter find v(xdut.c1) at=$quarter
meas tran c1_half find v(xdut.c1) at=$half_way
meas tran c1_three_quarters find v(xdut.c1) at=$three_quarters
meas tran c1_peak_before find v(xdut.c1) at=$&xfer_before
meas tran c1_peak find v(xdut.c1) at=$&xfer_last
meas tran vpk_end find v(vpk) at=$&t_end
meas tran vpk_before avg v(vpk) from=$&rise_before to=$&rise_last
meas tran vpk_last avg v(vpk) from=$&rise_last to=$&rise_after
meas tran ibias_last avg v(ibias) from=$&rise_last to=$&rise_after
* FIGURES
* The ramp's effective length is its swing over the slope of its middle half. What it falls short of T,
* times that slope, is the charge lost at the steering crossings and to RAMP's skew.
let slope = (c1_three_quarters - c1_quarter)/(t_three_quarters - t_quarter)
* C1 rises slowly for tens of ns after each crossing while SUM recovers, which the middle half of a short
* ramp still holds. The third quarter's slope and the loss against it show how much.
let late_slope = (c1_three_quarters - c1_half)/(t_three_quarters - t_half)
let swing = c1_peak - c1_start
let c1_start_mv = 1000*c1_start
let c1_swing_mv = 1000*swing
let slope_v_per_us = slope/1e6
let ramp_width_ns = 1e9*(fall_last - rise_last)
let ramp_skew_ns = 1e9*(fall_last - rise_last - period_s)
let ramp_length_ns = 1e9*swing/slope
let crossing_loss_mv = 1000*(slope*period_s - swing)
let late_slope_v_per_us = late_slope/1e6
let late_loss_mv = 1000*(late_slope*period_s - swing)
let c1_peak_v = c1_peak
let vpk_mean_v = vpk_last
let transfer_loss_mv = 1000*(vpk_end - c1_peak)
let mean_offset_mv = 1000*(vpk_last - vpk_end)
let ibias_mean_v = ibias_last
let settle_pct = 100*abs(vpk_last - vpk_before)/vpk_last
let peak_settle_pct = 100*abs(c1_peak - c1_peak_before)/c1_peak
let trim_code = code_value
let frequency_mhz = fcmp_value/1e6
print trim_code frequency_mhz
print c1_start_mv c1_swing_mv slope_v_per_us ramp_width_ns ramp_skew_ns ramp_length_ns crossing_loss_mv
print late_slope_v_per_us late_loss_mv
print c1_peak_v vpk_mean_v transfer_loss_mv mean_offset_mv ibias_mean_v settle_pct peak_settle_pct
.endc
.end
