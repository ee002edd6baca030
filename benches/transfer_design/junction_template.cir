* The whole C1 net by AC at six levels, and the effective capacitance of a ramp from 0 V to VPK at 6, 9.5 and 12 MHz
.lib cornerMOShv.lib MOSCORNER
.lib cornerCAP.lib CAPCORNER
.temp TEMPVAL
.param vdd=3.3 ibias_scale=SCALEVAL
.include NETLIST
vdd vdd 0 {vdd}
ibias ibias 0 {1u*ibias_scale}
vtrim5 trim5 0 {vdd}
xdut vdd 0 0 vdd 0 0 0 0 0 trim5 ibias vpk ibias_ota c1 fvc
vc1 c1 0 dc 0 ac 1
* cfc_ota's IBIAS diode, four units, into which IBIAS_OTA sinks
xota_1a ota_1 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ibias_ota ibias_ota ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ibias_ota ibias_ota ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ibias_ota ibias_ota ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ibias_ota vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ibias_ota ibias_ota ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* the divider's latches with VD50 low, as the sign-off bench presets them
.nodeset v(xdut.xphasesSEPq)=0 v(xdut.xphasesSEPqn)={vdd}
.nodeset v(xdut.xphasesSEPxdividerSEPmaster)={vdd} v(xdut.xphasesSEPxdividerSEPmaster_b)=0
.nodeset v(xdut.xphasesSEPxdividerSEPslave)={vdd}
* Nodesets alone can leave the operating point with VD50 and RAMP high, so a source holds the divider's Q
* low. RAMP, XFER and RST are then low, and on a ramp only RAMP differs.
vhold_q xdut.xphasesSEPq 0 0
.control
set num_threads=1
op
let ramp_v = v(xdut.ramp)
let xfer_v = v(xdut.xfer)
let rst_v = v(xdut.rst)
print ramp_v xfer_v rst_v
* LEVELS
* 2/3, 0.842 and 4/3 V are VPK at 12, 9.5 and 6 MHz.
setplot const
let levels = vector(6)
let levels[0] = 0
let levels[1] = 1/3
let levels[2] = 8/12
let levels[3] = 8/9.5
let levels[4] = 1
let levels[5] = 8/6
let c1_at = levels*0
let index = 0
while index < 6
  let level = levels[index]
  alter vc1 dc=$&level
  ac lin 1 1meg 1meg
  let c1_at[index] = -imag(i(vc1))/(2*pi*1e6)*1e15
  destroy all
  let index = index + 1
end
* EFFECTIVE CAPACITANCE
* Charge from 0 V by the trapezoid rule, which is exact for C(V) linear between the levels
let charge = levels*0
let index = 1
while index < 6
  let charge[index] = charge[index - 1] + (levels[index] - levels[index - 1])*(c1_at[index] + c1_at[index - 1])/2
  let index = index + 1
end
if vecmin(c1_at) > 0
  let c1_0v_ff = c1_at[0]
  let c1_0v333_ff = c1_at[1]
  let c1_0v667_ff = c1_at[2]
  let c1_0v842_ff = c1_at[3]
  let c1_1v000_ff = c1_at[4]
  let c1_1v333_ff = c1_at[5]
  let ramp_12mhz_ff = charge[2]/levels[2]
  let ramp_9p5mhz_ff = charge[3]/levels[3]
  let ramp_6mhz_ff = charge[5]/levels[5]
  let junction_6mhz_pct = 100*(ramp_9p5mhz_ff/ramp_6mhz_ff - 1)
  let junction_12mhz_pct = 100*(ramp_9p5mhz_ff/ramp_12mhz_ff - 1)
  print c1_0v_ff c1_0v333_ff c1_0v667_ff c1_0v842_ff c1_1v000_ff c1_1v333_ff
  print ramp_12mhz_ff ramp_9p5mhz_ff ramp_6mhz_ff junction_6mhz_pct junction_12mhz_pct
else
  echo no capacitance on C1
end
.endc
.end
