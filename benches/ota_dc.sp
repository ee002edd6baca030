* cfc_ota input offset, unity-gain follower at VCM = 0.842 V
.param vcm=0.842
vdd vdd 0 {vdd}
ven en 0 {vdd}
* the reference sinks IBIAS out of the pin to VSS
ibias ibias 0 {1u*ibias_scale}
vinp inp 0 {vcm}
cint out 0 10p
xdut vdd 0 inp out out en ibias cfc_ota
* STARTING GUESSES
* Taken from the tt operating point. At tt the operating point takes 1135 Newton
* iterations of gmin stepping without them and 14 with them.
.nodeset v(xdut.tail)=1.93 v(xdut.fold_a)=0.49 v(xdut.fold_b)=0.49 v(xdut.load_a)=2.91
+ v(xdut.load_b)=2.91 v(xdut.load_gate)=2.54 v(xdut.gen_source)=3.25 v(xdut.en_b)=0
+ v(xdut.start)=0.03 v(xdut.casc_n)=1.22 v(xdut.bias_p)=2.64 v(xdut.bias_n)=0.89 v(ibias)=2.05
.nodeset v(out)={vcm}
* With the guesses and the default tolerance the operating point stopped 0.05 mV short.
.option reltol=1e-5
.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(inp))
let idd_ua = -1e6*i(vdd)
print offset_mv
print idd_ua
.endc
.end
