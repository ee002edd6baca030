* OTA operating point at tt, follower servo at vcm and vout
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include NETLIST
.param vcm=0.842 vout=1.65
vdd vdd 0 3.3
ven en 0 3.3
ibias ibias 0 1u
vinp inp 0 {vcm}
lfb out fbf 1e18
cfb fbf 0 1
einn inn 0 vol='vcm + v(fbf) - vout'
cint out 0 10p
xota vdd 0 inp inn out en ibias cfc_ota
.control
set num_threads=1
op
.include opreport.inc
print v(out) v(inn) v(xota.tail) v(xota.fold_a) v(xota.fold_b) v(xota.load_gate) v(xota.casc_n) v(ibias) v(xota.bias_p) v(xota.bias_n) v(xota.start)
print i(vdd) @n.xota.xminput_a.nsg13_hv_pmos[cgg]
.endc
.end
