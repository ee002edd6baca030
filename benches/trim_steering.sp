* trim_dac's steering pair driven by fvc_phases at 12 MHz, the source's drain at each crossing
* STIMULUS
* fvc_phases's EN rises at 100 ns, which clears the divider. trim_dac runs from the start, as it
* does long after EN in the converter, so its bias lines and fvc_phases's start settled.
.param fcmp=12e6 period={1/fcmp} first_edge=400n
vdd vdd 0 {vdd}
ven_phases en_phases 0 pwl(0 0 100n 0 101n {vdd})
ven_dac en_dac 0 {vdd}
* the reference sinks IBIAS out of the pin to VSS
ibias ibias 0 {1u*ibias_scale}
vcmp vcmp 0 pulse(0 {vdd} {first_edge - 0.5n} 1n 1n {period/2 - 1n} {period})
xphases vdd 0 vcmp en_phases phases vd50 ramp ramp_b xfer xfer_b rst watchdog fvc_phases
* code 32
vtrim5 trim5 0 {vdd}
xdac vdd 0 ibias en_dac 0 0 0 0 0 trim5 ramp ramp_b c1 phases ota trim_dac
* LOADS
* C1 and its reset switch, until the converter is drawn; cfc_ota's diode, four units of 1u x 2 x 10u.
c1 c1 0 1p
xreset c1 rst 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xota_1a ota_1 ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ota ota ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ota ota ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ota ota ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ota ota ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* TIMES FOR THE CONTROL SCRIPT
vperiod period_value 0 {period}
vfirst first_value 0 {first_edge}
vhalf half_value 0 {vdd/2}
.option reltol=1e-4 abstol=1e-13 method=gear
* A 0.5 ns step limit in place of the 0.1 ns that the print step set moved each kick by at most 0.26 mV
* at the five corners and took less than half the CPU (doc/runs.md).
.tran 0.1n {first_edge + 5.5*period} 0 0.5n
.control
set num_threads=1
run
let period = v(period_value)[0]
let half = v(half_value)[0]
let first = v(first_value)[0]
let start_kick_mv = 0
let end_kick_mv = 0
* CROSSINGS
* Ramps start at odd VCMP edges and stop at even ones; edges 3 to 6 are measured. Each kick is the
* farthest the source's drain moves, either way, from 3 ns before RAMP crosses half supply to 10 ns after.
let edge = 3
while edge < 7
  let near = first + (edge - 1)*period - period/4
  let odd = edge - 2*floor(edge/2)
  if odd = 1
    meas tran crossing when v(ramp)=$&half rise=1 td=$&near
  else
    meas tran crossing when v(ramp)=$&half fall=1 td=$&near
  end
  let early = crossing - 3e-9
  let late = crossing + 10e-9
  meas tran before find v(xdac.sum) at=$&early
  meas tran highest max v(xdac.sum) from=$&early to=$&late
  meas tran lowest min v(xdac.sum) from=$&early to=$&late
  let up = highest - before
  let down = before - lowest
  let kick = 1000*(up + down + abs(up - down))/2
  if odd = 1
    let start_kick_mv = (start_kick_mv + kick + abs(start_kick_mv - kick))/2
  else
    let end_kick_mv = (end_kick_mv + kick + abs(end_kick_mv - kick))/2
  end
  let edge = edge + 1
end
print start_kick_mv
print end_kick_mv
.endc
.end
