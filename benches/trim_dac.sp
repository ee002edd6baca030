* trim_dac: IRP at all 64 codes, its steps, its output resistance, the bias copies and EN low
* STIMULUS
* RAMP is held high, so IRP leaves through the output, which sits at 0.5 V as in mid-ramp.
.param vout=0.5
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the reference sinks IBIAS out of the pin to VSS
vibias_meter ibias ibias_sink 0
ibias ibias_sink 0 {1u*ibias_scale}
* One dc sweep walks the codes in Gray order, so that one bit moves between neighbours and Newton
* starts each point from the one before. With a rising bit in steps of 7% of VDD, Newton failed at up
* to half the rising codes at the cold corners, near the trim inverter's threshold. So a rising bit
* climbs from 30% to 60% of VDD in steps of 3%, and a falling bit, which converged in one step, drops
* at once. A whole position holds the Gray code of the position, each bit at exactly 0 or VDD.
vposition position 0 0
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.func gray_bit(code, weight) {abs(code_bit(code, weight) - code_bit(code, 2*weight))}
* share of a move made at a position, in 16 steps from one whole position to the next
.func rise(x) {pwl(x - floor(x), 0, 0, 0.125, 0.303, 0.75, 0.606, 0.9375, 1, 1, 1)}
.func fall(x) {pwl(x - floor(x), 0, 0, 0.0625, 1, 1, 1)}
.func trim_bit(x, weight) {gray_bit(floor(x), weight)
+ + max(gray_bit(floor(x) + 1, weight) - gray_bit(floor(x), weight), 0)*rise(x)
+ - max(gray_bit(floor(x), weight) - gray_bit(floor(x) + 1, weight), 0)*fall(x)}
btrim0 trim0 0 v = {vdd}*trim_bit(v(position), 1)
btrim1 trim1 0 v = {vdd}*trim_bit(v(position), 2)
btrim2 trim2 0 v = {vdd}*trim_bit(v(position), 4)
btrim3 trim3 0 v = {vdd}*trim_bit(v(position), 8)
btrim4 trim4 0 v = {vdd}*trim_bit(v(position), 16)
btrim5 trim5 0 v = {vdd}*trim_bit(v(position), 32)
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
* From a cold start the first point of each sweep here failed its first Newton run, so noopiter
* sends it straight to gmin stepping. Later points start from the point before, and ngspice falls
* back to gmin stepping only at a point where that Newton run fails.
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 noopiter
.control
set num_threads=1
* Vectors made before the first analysis stay visible in every later plot.
let supply = @vdd[dc]
let scale = @ibias[dc]/1e-6
let nearest = 0
let index = 0
let position_63 = 0
let position_32 = 0
let position_0 = 0
let change_63 = 0
let change_32 = 0
let change_0 = 0
* CODE SEARCH
* One sweep, which keeps a mismatch sample's draw.
dc vposition 0 63 0.0625
let irp_sweep = i(virp)
let found = length(irp_sweep)
* A sweep that stopped early has fewer than 63 x 16 + 1 points.
if found = 1009
  * IRP by code, the code read back from the bits at each whole position
  let irp_code = 0*vector(64)
  while index < 64
    let point = 16*index
    let code = floor((v(trim0)[point] + 2*v(trim1)[point] + 4*v(trim2)[point] + 8*v(trim3)[point]
+ + 16*v(trim4)[point] + 32*v(trim5)[point])/supply + 0.5)
    let irp_code[code] = irp_sweep[point]
    if code = 63
      let position_63 = index
      let copy_point = point
    end
    if code = 32
      let position_32 = index
    end
    if code = 0
      let position_0 = index
    end
    let index = index + 1
  end
  * A code left out would stay at 0, so the steps need all 64 values positive.
  let lowest = vecmin(irp_code)
  if lowest > 0
    let lsb = (irp_code[63] - irp_code[0])/63
    let steps = (irp_code[1,63] - irp_code[0,62])/lsb
    let dnl_least_lsb = vecmin(steps)
    let dnl_greatest_lsb = vecmax(steps)
    * the step from code 31 to 32, where 32 units take over from 31
    let carry_step_lsb = steps[31]
    let miss = abs(irp_code - 8e-6)
    let least_miss = vecmin(miss)
    let index = 0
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
  * at code 63 against their shares of the scaled reference
  let copy_phases_ratio = i(vphases_meter)[copy_point]/(0.5e-6*scale)
  let copy_ota_ratio = i(vota_meter)[copy_point]/(1e-6*scale)
  print copy_phases_ratio
  print copy_ota_ratio
end
* OUTPUT RESISTANCE
* IRP's span as the output moves from 0 to 1.5 V, against its value at 0 V, at codes 63, 32 and 0
* The codes are set by their positions in the sweep above.
alter vposition dc = position_63
dc virp 0 1.5 0.05
let change_63 = 100*(vecmax(i(virp)) - vecmin(i(virp)))/i(virp)[0]
alter vposition dc = position_32
dc virp 0 1.5 0.05
let change_32 = 100*(vecmax(i(virp)) - vecmin(i(virp)))/i(virp)[0]
alter vposition dc = position_0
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
