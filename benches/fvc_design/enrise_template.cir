* IBIAS_OTA and the IBIAS pin after EN rises at 0.3 us, VCMP silent, code 32
.lib cornerMOShv.lib MOSCORNER
.lib cornerCAP.lib CAPCORNER
.temp TEMPVAL
.param vdd=3.3 ibias_scale=SCALEVAL
.include NETLIST
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.3u 0 0.301u {vdd})
ibias ibias 0 {1u*ibias_scale}
vtrim5 trim5 0 {vdd}
xdut vdd 0 0 en 0 0 0 0 0 trim5 ibias vpk ibias_ota fvc
* cfc_ota's IBIAS diode, four units, into which IBIAS_OTA sinks through a meter
vota ibias_ota ota_in 0
xota_1a ota_1 ota_in vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_1b ota_in ota_in ota_1 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2a ota_2 ota_in vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_2b ota_in ota_in ota_2 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3a ota_3 ota_in vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_3b ota_in ota_in ota_3 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4a ota_4 ota_in vdd vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
xota_4b ota_in ota_in ota_4 vdd sg13_hv_pmos w=1u l=10u ng=1 m=1
.option reltol=1e-4 abstol=1e-13 method=gear
.tran 5n 8.3u
.control
set num_threads=1
run
* IBIAS_OTA's error against its value 8 us after EN, at times after EN
let final = i(vota)[length(i(vota)) - 1]
meas tran ota_50n find i(vota) at=0.35u
meas tran ota_1u find i(vota) at=1.3u
meas tran ota_2u find i(vota) at=2.3u
meas tran ota_5u find i(vota) at=5.3u
let ota_final_ua = -1e6*final
let ota_error_50n_pct = 100*(ota_50n/final - 1)
let ota_error_1u_pct = 100*(ota_1u/final - 1)
let ota_error_2u_pct = 100*(ota_2u/final - 1)
let ota_error_5u_pct = 100*(ota_5u/final - 1)
* the IBIAS pin's dip below its final voltage
let ibias_final = v(ibias)[length(v(ibias)) - 1]
meas tran ibias_least min v(ibias) from=0.3u to=8.3u
let ibias_dip_mv = 1000*(ibias_final - ibias_least)
print ota_final_ua ota_error_50n_pct ota_error_1u_pct ota_error_2u_pct ota_error_5u_pct ibias_dip_mv
.endc
.end
