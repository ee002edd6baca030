* trim_dac IRP after EN rises at 1 us, code 32
.lib cornerMOShv.lib MOSCORNER
.temp TEMPVAL
.param vdd=3.3 ibias_scale=SCALEVAL
.include NETLIST
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
ibias ibias 0 {1u*ibias_scale}
vtrim5 trim5 0 {vdd}
vramp ramp 0 {vdd}
vramp_b ramp_b 0 0
virp irp 0 0.5
vphases phases 0 2.3
vota ota 0 2.3
xdut vdd 0 ibias en 0 0 0 0 0 trim5 ramp ramp_b irp phases ota trim_dac
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.tran 10n 21u
.control
set num_threads=1
run
* IRP's error against its value 20 us after EN, at times after EN
let final = i(virp)[length(i(virp)) - 1]
meas tran irp_0u5 find i(virp) at=1.5u
meas tran irp_1u find i(virp) at=2u
meas tran irp_2u find i(virp) at=3u
meas tran irp_5u find i(virp) at=6u
meas tran irp_10u find i(virp) at=11u
let error_0u5_pct = 100*(irp_0u5/final - 1)
let error_1u_pct = 100*(irp_1u/final - 1)
let error_2u_pct = 100*(irp_2u/final - 1)
let error_5u_pct = 100*(irp_5u/final - 1)
let error_10u_pct = 100*(irp_10u/final - 1)
let final_ua = 1e6*final
print final_ua error_0u5_pct error_1u_pct error_2u_pct error_5u_pct error_10u_pct
.endc
.end
