* trim_dac: IRP at all 64 codes, its steps, its output resistance, the bias copies and EN low
* STIMULUS
* RAMP is held high, so IRP leaves through the output, which sits at 0.5 V as in mid-ramp.
.param vout=0.5
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the reference sinks IBIAS out of the pin to VSS
vibias_meter ibias ibias_sink 0
ibias ibias_sink 0 {1u*ibias_scale}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vramp ramp 0 {vdd}
vramp_b ramp_b 0 0
virp irp 0 {vout}
xdut vdd 0 ibias en trim0 trim1 trim2 trim3 trim4 trim5 ramp ramp_b irp phases ota trim_dac
* LOADS
* Diodes as in fvc_phases (two units) and cfc_ota (four units), each unit 1u x 2 x 10u.
vphases_meter phases_diode phases 0
xphases_1a phases_1 phases_diode vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xphases_1b phases_diode phases_diode phases_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xphases_2a phases_2 phases_diode vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xphases_2b phases_diode phases_diode phases_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
vota_meter ota_diode ota 0
xota_1a ota_1 ota_diode vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ota_diode ota_diode ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ota_diode vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ota_diode ota_diode ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ota_diode vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ota_diode ota_diode ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ota_diode vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ota_diode ota_diode ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* A step is 0.8% of IRP and one unit's mismatch moves it by a few tenths of a percent. At the
* default reltol of 1e-3 a first form of this bench read steps from -0.1 to 2.1 LSB on a prototype
* of the cell, whose steps at reltol 1e-6 read 0.999 to 1.000 LSB.
* Every operating point here failed its first Newton run, so noopiter starts each at gmin stepping,
* which halved the run time at tt.
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 noopiter
.control
set num_threads=1
* Vectors made before the first analysis stay visible in every later plot.
let supply = @vdd[dc]
let scale = @ibias[dc]/1e-6
let code = 0
let nearest = 0
let index = 0
let change_63 = 0
let change_32 = 0
let change_0 = 0
set irp_list = ( )
* CODE SEARCH
* One operating point a code, the bits set by alter, so that a mismatch sample keeps its draw.
while code < 64
  alter vtrim0 dc = supply*(code - 2*floor(code/2))
  alter vtrim1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vtrim2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vtrim3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vtrim4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vtrim5 dc = supply*floor(code/32)
  op
  let irp_now = i(virp)
  * $& keeps six digits, 0.0002 LSB at code 63
  set irp_list = ( $irp_list $&irp_now )
  let code = code + 1
end
compose irp_code values $irp_list
* A negative current after the first would join its neighbour into one value, so the figures below
* need 64 values, all of them positive.
let found = length(irp_code)
let lowest = vecmin(irp_code)
if (found = 64) & (lowest > 0)
  let lsb = (irp_code[63] - irp_code[0])/63
  let steps = (irp_code[1,63] - irp_code[0,62])/lsb
  let dnl_least_lsb = vecmin(steps)
  let dnl_greatest_lsb = vecmax(steps)
  * the step from code 31 to 32, where 32 units take over from 31
  let carry_step_lsb = steps[31]
  let miss = abs(irp_code - 8e-6)
  let least_miss = vecmin(miss)
  while index < 64
    if miss[index] = least_miss
      let nearest = index
    end
    let index = index + 1
  end
  let irp_code0_ua = 1e6*irp_code[0]
  let irp_code32_ua = 1e6*irp_code[32]
  let irp_code63_ua = 1e6*irp_code[63]
  let lsb_na = 1e9*lsb
  let code_8ua = nearest
  print irp_code0_ua
  print irp_code32_ua
  print irp_code63_ua
  print lsb_na
  print dnl_least_lsb
  print dnl_greatest_lsb
  print carry_step_lsb
  print code_8ua
end
* BIAS COPIES
* at code 63, the last code set, against their shares of the scaled reference
let copy_phases_ratio = i(vphases_meter)/(0.5e-6*scale)
let copy_ota_ratio = i(vota_meter)/(1e-6*scale)
print copy_phases_ratio
print copy_ota_ratio
* OUTPUT RESISTANCE
* IRP's span as the output moves from 0 to 1.5 V, against its value at 0 V, at codes 63, 32 and 0
dc virp 0 1.5 0.05
let change_63 = 100*(vecmax(i(virp)) - vecmin(i(virp)))/i(virp)[0]
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
dc virp 0 1.5 0.05
let change_32 = 100*(vecmax(i(virp)) - vecmin(i(virp)))/i(virp)[0]
alter vtrim5 dc = 0
dc virp 0 1.5 0.05
let change_0 = 100*(vecmax(i(virp)) - vecmin(i(virp)))/i(virp)[0]
let greater = (change_63 + change_32 + abs(change_63 - change_32))/2
let output_change_pct = (greater + change_0 + abs(greater - change_0))/2
print output_change_pct
* EN LOW
* VDD current beyond the reference's, with IRP, the copies and the cascode bias off. RAMP is low, as
* fvc_phases holds it with EN low. At the tight tolerances above this operating point failed every
* stepping method, since the cut-off nodes carry almost no current.
option reltol=1e-3 abstol=1e-12 vntol=1e-6
alter vramp dc = 0
alter vramp_b dc = supply
alter ven dc = 0
op
let idd_off_ua = 1e6*(-i(vdd) - i(vibias_meter))
print idd_off_ua
.endc
.end
