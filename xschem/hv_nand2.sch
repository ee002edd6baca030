v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=A}
C {ipin.sym} -400 120 0 0 {name=p4 lab=B}
C {opin.sym} -400 160 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=Mpull_down_a
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 180 -60 180 {lab=A}
C {lab_pin.sym} -60 180 0 0 {name=l_-60_180 sig_type=std_logic lab=A}
N 20 150 20 120 {lab=Y}
C {lab_pin.sym} 20 120 0 1 {name=l_20_120 sig_type=std_logic lab=Y}
N 20 210 20 240 {lab=STACK}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=STACK}
N 20 180 60 180 {lab=VSS}
C {lab_pin.sym} 60 180 0 1 {name=l_60_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=Mpull_down_b
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 360 -60 360 {lab=B}
C {lab_pin.sym} -60 360 0 0 {name=l_-60_360 sig_type=std_logic lab=B}
N 20 330 20 300 {lab=STACK}
C {lab_pin.sym} 20 300 0 1 {name=l_20_300 sig_type=std_logic lab=STACK}
N 20 390 20 420 {lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l_20_420 sig_type=std_logic lab=VSS}
N 20 360 60 360 {lab=VSS}
C {lab_pin.sym} 60 360 0 1 {name=l_60_360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpull_up_a
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=A}
C {lab_pin.sym} -60 0 0 0 {name=l_-60_0 sig_type=std_logic lab=A}
N 20 -30 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l_20_-60 sig_type=std_logic lab=VDD}
N 20 30 20 60 {lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l_20_60 sig_type=std_logic lab=Y}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=Mpull_up_b
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 0 260 0 {lab=B}
C {lab_pin.sym} 260 0 0 0 {name=l_260_0 sig_type=std_logic lab=B}
N 340 -30 340 -60 {lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l_340_-60 sig_type=std_logic lab=VDD}
N 340 30 340 60 {lab=Y}
C {lab_pin.sym} 340 60 0 1 {name=l_340_60 sig_type=std_logic lab=Y}
N 340 0 380 0 {lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l_380_0 sig_type=std_logic lab=VDD}
