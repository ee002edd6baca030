v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=A}
C {opin.sym} -400 120 0 0 {name=p4 lab=Y}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=Mpull_down
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 180 -60 180 {lab=A}
C {lab_pin.sym} -60 180 0 0 {name=l_-60_180 sig_type=std_logic lab=A}
N 20 150 20 120 {lab=Y}
C {lab_pin.sym} 20 120 0 1 {name=l_20_120 sig_type=std_logic lab=Y}
N 20 210 20 240 {lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=VSS}
N 20 180 60 180 {lab=VSS}
C {lab_pin.sym} 60 180 0 1 {name=l_60_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpull_up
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
