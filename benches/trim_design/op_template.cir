* trim_dac operating point at code 32
.lib cornerMOShv.lib MOSCORNER
.temp TEMPVAL
.param vdd=3.3 ibias_scale=SCALEVAL
.include NETLIST
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias ibias 0 {1u*ibias_scale}
vtrim5 trim5 0 {vdd}
vramp ramp 0 {vdd}
vramp_b ramp_b 0 0
virp irp 0 0.5
vphases phases 0 2.3
vota ota 0 2.3
xdut vdd 0 ibias en 0 0 0 0 0 trim5 ramp ramp_b irp phases ota trim_dac
.option reltol=1e-5 abstol=1e-14 vntol=1e-7
.control
set num_threads=1
op
let unit_gm_us = 1e6*@n.xdut.xmbit0.nsg13_hv_pmos[gm]
let unit_id_na = 1e9*@n.xdut.xmbit0.nsg13_hv_pmos[ids]
let unit_gm_over_id = unit_gm_us/unit_id_na*1000
let unit_vsg = v(vdd) - v(ibias)
let unit_vsd = v(vdd) - v(xdut.sum)
let vcg = v(xdut.vcg)
let irp_ua = 1e6*i(virp)
let idd_ua = -1e6*i(vdd)
print unit_gm_us unit_id_na unit_gm_over_id unit_vsg unit_vsd vcg irp_ua idd_ua
.endc
.end
