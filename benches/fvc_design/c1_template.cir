* The whole C1 net at tt: an AC source at 0.42 V, mid-ramp, with the converter idle after a reset
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include NETLIST
.param vdd=3.3
vdd vdd 0 {vdd}
ibias ibias 0 1u
vtrim5 trim5 0 {vdd}
xdut vdd 0 0 vdd 0 0 0 0 0 trim5 ibias vpk ibias_ota c1 fvc
vc1 c1 0 dc 0.42 ac 1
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
* The nodesets alone let the operating point of the merged simulation netlist settle with VD50 and RAMP
* high, which added the steering pair to C1 and read 1028.16 fF. A source holds the divider's Q low.
vhold_q xdut.xphasesSEPq 0 0
.control
set num_threads=1
op
print v(xdut.rst) v(xdut.xfer) v(xdut.ramp) v(xdut.xphasesSEPqn)
ac lin 1 1meg 1meg
let c1_ff = -imag(i(vc1))/(2*pi*1e6)*1e15
print c1_ff
.endc
.end
