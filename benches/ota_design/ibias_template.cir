* OTA follower with the IBIAS source either way round, at tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include NETLIST
vdd vdd 0 3.3
ven en 0 3.3
IBIASSOURCE
vinp inp 0 0.842
cint out 0 10p
xdut vdd 0 inp out out en ibias cfc_ota
.control
set num_threads=1
op
print v(out) v(ibias) v(xdut.casc_n) v(xdut.load_gate) i(vdd)
.endc
.end
