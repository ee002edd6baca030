* OTA power-down and start-up, follower into CINT
.lib cornerMOShv.lib MOSCORNER
.lib cornerRES.lib RESCORNER
.include NETLIST
.temp TEMPVAL
vdd vdd 0 VDDSRC
ven en 0 ENSRC
ibias ibias 0 IBSRC
vinp inp 0 0.842
cint out 0 10p
xota vdd 0 inp out out en ibias cfc_ota
.control
set num_threads=1
tran 20n 40u UICFLAG
let idd = -1e6*i(vdd)
meas tran idd_off avg idd from=1u to=1.9u
meas tran out_off find v(out) at=1.9u
meas tran pg_end find v(xota.bias_p) at=39u
meas tran ng_end find v(xota.bias_n) at=39u
meas tran out_end find v(out) at=39u
meas tran idd_end avg idd from=38u to=39u
meas tran t_lock when v(out)=0.832 rise=1
meas tran t20 when v(out)=0.2 rise=1
meas tran t70 when v(out)=0.7 rise=1
let slew_v_per_us = 0.5e-6/(t70-t20)
print slew_v_per_us
wrdata TRFILE v(out) v(xota.bias_p) v(xota.bias_n) v(xota.start) idd v(en)
.endc
.end
