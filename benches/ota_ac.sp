* cfc_ota DC gain at one input common mode and output voltage, with Gm
vdd vdd 0 {vdd}
ven en 0 {vdd}
* GAIN
* OUT is held at vout by a servo on INN. The 1e18 H choke opens the loop at the
* measuring frequency and loads OUT by 6e15 ohm, far above the OTA's output resistance.
ibias_gain ibias_gain 0 {1u*ibias_scale}
vinp inp 0 {vcm} ac 1
lservo out servo 1e18
cservo servo 0 1
einn inn 0 vol='vcm + v(servo) - vout'
cint out 0 10p
xgain vdd 0 inp inn out en ibias_gain cfc_ota
* GM
* A second instance with OUT held by a source at vout and both inputs at vcm.
* Current pushed out of OUT counts positive, so an inverting cell reads a negative Gm.
ibias_gm ibias_gm 0 {1u*ibias_scale}
vinp_gm inp_gm 0 {vcm} ac 1
vinn_gm inn_gm 0 {vcm}
vhold out_gm 0 {vout}
xgm vdd 0 inp_gm inn_gm out_gm en ibias_gm cfc_ota
* STARTING GUESSES
* Taken from the tt operating point. At tt the operating point takes 1281 Newton
* iterations of gmin stepping without them and 63 with them. TAIL follows vcm and is left free.
.nodeset v(xgain.fold_a)=0.49 v(xgain.fold_b)=0.49 v(xgain.load_a)=2.91
+ v(xgain.load_b)=2.91 v(xgain.load_gate)=2.54 v(xgain.gen_source)=3.25 v(xgain.en_b)=0
+ v(xgain.start)=0.03 v(xgain.casc_n)=1.22 v(xgain.bias_p)=2.64 v(xgain.bias_n)=0.89 v(ibias_gain)=2.05
.nodeset v(xgm.fold_a)=0.49 v(xgm.fold_b)=0.49 v(xgm.load_a)=2.91
+ v(xgm.load_b)=2.91 v(xgm.load_gate)=2.54 v(xgm.gen_source)=3.25 v(xgm.en_b)=0
+ v(xgm.start)=0.03 v(xgm.casc_n)=1.22 v(xgm.bias_p)=2.64 v(xgm.bias_n)=0.89 v(ibias_gm)=2.05
.nodeset v(out)={vout} v(servo)={vout} v(inn)={vcm}
* With the guesses and the default tolerance the operating point stopped short, by 0.2% in Gm.
.option reltol=1e-5
.control
set num_threads=1
op
let out_v = v(out)
print out_v
ac lin 1 1e-3 1e-3
let gain_db = db(v(out)/v(inp))
let gm_us = 1e6*real(i(vhold))
print gain_db
print gm_us
.endc
.end
