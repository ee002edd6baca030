v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=C1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=C2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1_0
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 0 -30 0 -60 {lab=C1}
C {lab_pin.sym} 0 -60 0 1 {name=l_0_-60 sig_type=std_logic lab=C1}
N 0 30 0 60 {lab=VSS}
C {lab_pin.sym} 0 60 0 1 {name=l_0_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1_1
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 160 -30 160 -60 {lab=C1}
C {lab_pin.sym} 160 -60 0 1 {name=l_160_-60 sig_type=std_logic lab=C1}
N 160 30 160 60 {lab=VSS}
C {lab_pin.sym} 160 60 0 1 {name=l_160_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1_2
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 320 -30 320 -60 {lab=C1}
C {lab_pin.sym} 320 -60 0 1 {name=l_320_-60 sig_type=std_logic lab=C1}
N 320 30 320 60 {lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l_320_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1_3
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 480 -30 480 -60 {lab=C1}
C {lab_pin.sym} 480 -60 0 1 {name=l_480_-60 sig_type=std_logic lab=C1}
N 480 30 480 60 {lab=VSS}
C {lab_pin.sym} 480 60 0 1 {name=l_480_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1_4
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 640 -30 640 -60 {lab=C1}
C {lab_pin.sym} 640 -60 0 1 {name=l_640_-60 sig_type=std_logic lab=C1}
N 640 30 640 60 {lab=VSS}
C {lab_pin.sym} 640 60 0 1 {name=l_640_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1_5
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 800 -30 800 -60 {lab=C1}
C {lab_pin.sym} 800 -60 0 1 {name=l_800_-60 sig_type=std_logic lab=C1}
N 800 30 800 60 {lab=VSS}
C {lab_pin.sym} 800 60 0 1 {name=l_800_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1_6
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 960 -30 960 -60 {lab=C1}
C {lab_pin.sym} 960 -60 0 1 {name=l_960_-60 sig_type=std_logic lab=C1}
N 960 30 960 60 {lab=VSS}
C {lab_pin.sym} 960 60 0 1 {name=l_960_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=C1_7
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 1120 -30 1120 -60 {lab=C1}
C {lab_pin.sym} 1120 -60 0 1 {name=l_1120_-60 sig_type=std_logic lab=C1}
N 1120 30 1120 60 {lab=VSS}
C {lab_pin.sym} 1120 60 0 1 {name=l_1120_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C1_8
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 1280 -30 1280 -60 {lab=C1}
C {lab_pin.sym} 1280 -60 0 1 {name=l_1280_-60 sig_type=std_logic lab=C1}
N 1280 30 1280 60 {lab=VSS}
C {lab_pin.sym} 1280 60 0 1 {name=l_1280_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1_9
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 1440 -30 1440 -60 {lab=C1}
C {lab_pin.sym} 1440 -60 0 1 {name=l_1440_-60 sig_type=std_logic lab=C1}
N 1440 30 1440 60 {lab=VSS}
C {lab_pin.sym} 1440 60 0 1 {name=l_1440_60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C2_0
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 0 150 0 120 {lab=C2}
C {lab_pin.sym} 0 120 0 1 {name=l_0_120 sig_type=std_logic lab=C2}
N 0 210 0 240 {lab=VSS}
C {lab_pin.sym} 0 240 0 1 {name=l_0_240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 160 180 0 0 {name=C2_1
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 160 150 160 120 {lab=C2}
C {lab_pin.sym} 160 120 0 1 {name=l_160_120 sig_type=std_logic lab=C2}
N 160 210 160 240 {lab=VSS}
C {lab_pin.sym} 160 240 0 1 {name=l_160_240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 180 0 0 {name=C2_2
model=cap_cmim
w=7.795e-6
l=7.795e-6
m=1
spiceprefix=X
}
N 320 150 320 120 {lab=C2}
C {lab_pin.sym} 320 120 0 1 {name=l_320_120 sig_type=std_logic lab=C2}
N 320 210 320 240 {lab=VSS}
C {lab_pin.sym} 320 240 0 1 {name=l_320_240 sig_type=std_logic lab=VSS}
