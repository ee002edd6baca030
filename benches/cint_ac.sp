* cint capacitance with VCNTL at mid-supply
vcntl drive 0 dc 1.65 ac 1
vmeter_cntl drive vcntl 0
xcint vcntl 0 cint
.control
set num_threads=1
ac lin 1 1meg 1meg
let cint_pf = 1e12*imag(i(vmeter_cntl))/(2*pi*real(frequency))
print cint_pf
.endc
.end
