* Delay cell source currents against the IBIAS line of two diode units
.lib cornerMOShv.lib MOSCORNER
.temp TEMPVAL
vdd vdd 0 3.3
ibias ibias 0 IBIASVAL
* the diode of fvc_phases, two units of 1u x 2 x 10u
xdiode_1_1 diode_1 ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xdiode_1_2 ibias ibias diode_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xdiode_2_1 diode_2 ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xdiode_2_2 ibias ibias diode_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
* a 1u x 2u source and a diode unit, drains held at 1 V, X's mid-ramp
vshort short 0 1
xshort short ibias vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
vunit unit 0 1
xunit_1 unit_1 ibias vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xunit_2 unit ibias unit_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
.control
op
let line_v = v(ibias)
let short_ua = 1e6*i(vshort)
let unit_ua = 1e6*i(vunit)
let ratio = short_ua/unit_ua
print line_v
print short_ua
print unit_ua
print ratio
.endc
.end
