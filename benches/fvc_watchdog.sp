* fvc's watchdog and EN: VPK forced up once VCMP stops, EN falling mid-transfer and mid-reset, VCMP at 2 MHz
* STIMULUS
* Each run starts from presets (C1, C2, the divider's latches and the running watchdog timer) with VD50 low,
* since an operating point without a VD50 edge reads as an expired watchdog. VCMP's first edge starts a ramp.
* With stops = 1, VCMP stops after its rising edge number edges: high a quarter period later (stop_high = 1) or
* low after the falling edge that follows (stop_high = 0).
.param fcmp=9.5e6 period={1/fcmp} first_edge=20n stops=0 edges=3 stop_high=1 en_fall=1
.param vpk_start={min(0.842*9.5e6/fcmp, 2.5)}
.param last_rise={first_edge + (edges - 1)*period}
* Once EN has fallen, VCMP stops low, in a low half at least 0.5 us later, as a converter's comparator does while
* the block is off. A stop in a high half jumped the source and ended some runs on a too-small time step.
.param stop_time={stops ? last_rise + period/4 + (1 - stop_high)*period/2
+ : first_edge + (floor((en_fall + 0.5u - first_edge)/period) + 1.75)*period}
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall + 1n} 0)
* the reference sinks IBIAS out of the pin to VSS
ibias ibias 0 {1u*ibias_scale}
vpulse vcmp_running 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period/2 - 1n} {period})
bvcmp vcmp 0 v = time < stop_time ? v(vcmp_running) : {stop_high*vdd}
* code 32
vtrim5 trim5 0 {vdd}
xdut vdd 0 vcmp en 0 0 0 0 0 trim5 ibias vpk ibias_ota fvc
* LOADS
* cfc_ota's IBIAS diode, four units of 1u x 2 x 10u, into which IBIAS_OTA sinks
xota_1a ota_1 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ibias_ota ibias_ota ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ibias_ota ibias_ota ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ibias_ota ibias_ota ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ibias_ota ibias_ota ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* PRESETS
.ic v(vpk)={vpk_start} v(xdut.c1)=0
.ic v(xdut.xphases.q)=0 v(xdut.xphases.qn)={vdd}
.ic v(xdut.xphases.xdivider.master)={vdd} v(xdut.xphases.xdivider.master_b)=0
.ic v(xdut.xphases.xdivider.master_hold)={vdd} v(xdut.xphases.xdivider.slave)={vdd}
.ic v(xdut.xphases.xdivider.slave_hold)={vdd} v(xdut.xphases.xwatchdog_low.x)=0
* VALUES FOR THE CONTROL SCRIPT
vhalf half_value 0 {vdd/2}
vbias bias_value 0 {ibias_scale*1u}
* Gear at reltol 1e-3 took 39% less CPU at tt and fs_cold but stopped on a too-small time step at ff_cold,
* and trapezoidal integration at 1e-3 lost RST's first edge at tt (doc/runs.md).
.option reltol=1e-4 abstol=1e-13 method=gear
.tran 0.5n 1u 0 5n
.control
set num_threads=1
* A run of its own reads the timing of the first transfer and reset at 12 MHz for the EN cases.
alterparam fcmp=12e6
reset
tran 0.5n 190n 0 5n
let half = v(half_value)[0]
let bias = v(bias_value)[0]
meas tran xfer_rise when v(xdut.xfer)=$&half rise=1
meas tran xfer_fall when v(xdut.xfer)=$&half fall=1
meas tran rst_rise when v(xdut.rst)=$&half rise=1 td=$&xfer_fall
meas tran rst_fall when v(xdut.rst)=$&half fall=1 td=$&rst_rise
let mid_xfer = (xfer_rise + xfer_fall)/2
let mid_rst = (rst_rise + rst_fall)/2
set mid_xfer = "$&mid_xfer"
set mid_rst = "$&mid_rst"
set half = "$&half"
set bias = "$&bias"
set drops = ( )
set clockeds = ( )
set idds = ( )

* FORCED PRECHARGE
* VCMP at 9.5 MHz stops high after its third rising edge, with VD50 high, and low after its fourth, with VD50
* low, so each of the two watchdog timers runs out once. Each run stops once VPK passes 1.5 V.
* alterparam takes one parameter a line.
foreach level 1 0
  let edges = 4 - $level
  alterparam fcmp=9.5e6
  alterparam stops=1
  alterparam edges=$&edges
  alterparam stop_high=$level
  reset
  delete all
  stop when v(vpk) > 1.5
  tran 0.5n 2.5u 0 5n
  meas tran vcmp_last when v(vcmp)=$half cross=last
  meas tran forced when v(vpk)=1.5 rise=1
  let force = (forced - vcmp_last)*1e6
  set force_$level = "$&force"
end
delete all
let force_high_us = $force_1
let force_low_us = $force_0
let force_us = (force_high_us + force_low_us + abs(force_high_us - force_low_us))/2
print force_high_us force_low_us force_us

* EN FALLING
* EN falls halfway through the first transfer in one run and halfway through the first reset in the other.
* VPK is read 1 us after EN falls. IDD is read over 0.3 to 0.5 us after, with VCMP still running, and over
* 1.0 to 1.2 us, with VCMP stopped.
foreach fall $mid_xfer $mid_rst
  alterparam fcmp=12e6
  alterparam stops=0
  alterparam stop_high=0
  alterparam en_fall=$fall
  reset
  let stop_at = $fall + 1.2e-6
  set stop_at = "$&stop_at"
  tran 0.5n $stop_at 0 5n
  let clocked_from = $fall + 0.3e-6
  let clocked_to = $fall + 0.5e-6
  let read_at = $fall + 1e-6
  let stop_at = $stop_at
  meas tran vpk_read find v(vpk) at=$&read_at
  meas tran idd_clocked_mean avg i(vdd) from=$&clocked_from to=$&clocked_to
  meas tran idd_mean avg i(vdd) from=$&read_at to=$&stop_at
  let drop = (2*$half - vpk_read)*1000
  let clocked = (-idd_clocked_mean - $bias)*1e6
  let idd = (-idd_mean - $bias)*1e6
  set drops = ( $drops $&drop )
  set clockeds = ( $clockeds $&clocked )
  set idds = ( $idds $&idd )
end
let vpk_drop_xfer_mv = $drops[1]
let vpk_drop_rst_mv = $drops[2]
let vpk_drop_mv = (vpk_drop_xfer_mv + vpk_drop_rst_mv + abs(vpk_drop_xfer_mv - vpk_drop_rst_mv))/2
let idd_off_xfer_ua = $idds[1]
let idd_off_rst_ua = $idds[2]
let idd_off_ua = (idd_off_xfer_ua + idd_off_rst_ua + abs(idd_off_xfer_ua - idd_off_rst_ua))/2
print vpk_drop_xfer_mv vpk_drop_rst_mv vpk_drop_mv
print idd_off_xfer_ua idd_off_rst_ua idd_off_ua
let idd_clocked_xfer_ua = $clockeds[1]
let idd_clocked_rst_ua = $clockeds[2]
print idd_clocked_xfer_ua idd_clocked_rst_ua

* VCMP AT 2 MHZ
* The start-up VCO's lowest frequency. WATCHDOG must stay low over eight VCMP periods.
alterparam fcmp=2e6
alterparam stops=0
alterparam stop_high=1
alterparam en_fall=1
reset
tran 0.5n 4.02u 0 5n
meas tran watchdog_peak max v(xdut.watchdog) from=20n to=4.02u
let forced_2mhz = watchdog_peak gt $half
print watchdog_peak forced_2mhz
.endc
.end
