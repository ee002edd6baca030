* fvc_caps plate capacitances and the coupling between the plates
.param vplate=0.842
* PLATES
* One source drives both top plates, so the coupling between them carries no current.
vplate plate 0 dc {vplate} ac 1
vmeter_c1 plate c1 0
vmeter_c2 plate c2 0
xplates c1 c2 0 fvc_caps
* COUPLING
* A second instance with C1 driven alone and C2 held at AC ground.
vdrive drive 0 dc {vplate} ac 1
vmeter_c12 c2_held 0 dc {vplate}
xcoupling drive c2_held 0 fvc_caps
.control
set num_threads=1
ac lin 1 1meg 1meg
let c1_ff = 1e15*imag(i(vmeter_c1))/(2*pi*real(frequency))
let c2_ff = 1e15*imag(i(vmeter_c2))/(2*pi*real(frequency))
let c1_c2_ratio = c1_ff/c2_ff
let c12_ff = 1e15*imag(i(vmeter_c12))/(2*pi*real(frequency))
print c1_ff
print c2_ff
print c1_c2_ratio
print c12_ff
.endc
.end
