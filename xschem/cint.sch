v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCNTL}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=VCNTL_0
model=cap_cmim
w=40.7e-6
l=40.7e-6
m=1
spiceprefix=X
}
N 0 -30 0 -60 {lab=VCNTL}
C {lab_pin.sym} 0 -60 0 1 {name=l_0_-60 sig_type=std_logic lab=VCNTL}
N 0 30 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 0 1 {name=l_0_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=VCNTL_1
model=cap_cmim
w=40.7e-6
l=40.7e-6
m=1
spiceprefix=X
}
N 160 -30 160 -60 {lab=VCNTL}
C {lab_pin.sym} 160 -60 0 1 {name=l_160_-60 sig_type=std_logic lab=VCNTL}
N 160 30 160 60 {lab=VSS}
C {lab_pin.sym} 160 60 0 1 {name=l_160_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=VCNTL_2
model=cap_cmim
w=40.7e-6
l=40.7e-6
m=1
spiceprefix=X
}
N 320 -30 320 -60 {lab=VCNTL}
C {lab_pin.sym} 320 -60 0 1 {name=l_320_-60 sig_type=std_logic lab=VCNTL}
N 320 30 320 60 {lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l_320_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=VCNTL_3
model=cap_cmim
w=40.7e-6
l=40.7e-6
m=1
spiceprefix=X
}
N 480 -30 480 -60 {lab=VCNTL}
C {lab_pin.sym} 480 -60 0 1 {name=l_480_-60 sig_type=std_logic lab=VCNTL}
N 480 30 480 60 {lab=VSS}
C {lab_pin.sym} 480 60 0 1 {name=l_480_60 sig_type=std_logic lab=VSS}
