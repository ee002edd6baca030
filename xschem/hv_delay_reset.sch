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
C {opin.sym} -400 160 0 0 {name=p5 lab=Y_B}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=Minput_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 180 -60 180 {lab=A}
C {lab_pin.sym} -60 180 0 0 {name=l_-60_180 sig_type=std_logic lab=A}
N 20 150 20 120 {lab=A_B}
C {lab_pin.sym} 20 120 0 1 {name=l_20_120 sig_type=std_logic lab=A_B}
N 20 210 20 240 {lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=VSS}
N 20 180 60 180 {lab=VSS}
C {lab_pin.sym} 60 180 0 1 {name=l_60_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Minput_p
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
N 20 30 20 60 {lab=A_B}
C {lab_pin.sym} 20 60 0 1 {name=l_20_60 sig_type=std_logic lab=A_B}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=Msource
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 0 260 0 {lab=PBIAS}
C {lab_pin.sym} 260 0 0 0 {name=l_260_0 sig_type=std_logic lab=PBIAS}
N 340 -30 340 -60 {lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l_340_-60 sig_type=std_logic lab=VDD}
N 340 30 340 60 {lab=SOURCE}
C {lab_pin.sym} 340 60 0 1 {name=l_340_60 sig_type=std_logic lab=SOURCE}
N 340 0 380 0 {lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l_380_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 540 0 0 {name=Mswitch
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 540 260 540 {lab=A_B}
C {lab_pin.sym} 260 540 0 0 {name=l_260_540 sig_type=std_logic lab=A_B}
N 340 510 340 480 {lab=SOURCE}
C {lab_pin.sym} 340 480 0 1 {name=l_340_480 sig_type=std_logic lab=SOURCE}
N 340 570 340 600 {lab=X}
C {lab_pin.sym} 340 600 0 1 {name=l_340_600 sig_type=std_logic lab=X}
N 340 540 380 540 {lab=VDD}
C {lab_pin.sym} 380 540 0 1 {name=l_380_540 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 720 0 0 {name=Msnap
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 720 260 720 {lab=Y_B}
C {lab_pin.sym} 260 720 0 0 {name=l_260_720 sig_type=std_logic lab=Y_B}
N 340 690 340 660 {lab=VDD}
C {lab_pin.sym} 340 660 0 1 {name=l_340_660 sig_type=std_logic lab=VDD}
N 340 750 340 780 {lab=SOURCE}
C {lab_pin.sym} 340 780 0 1 {name=l_340_780 sig_type=std_logic lab=SOURCE}
N 340 720 380 720 {lab=VDD}
C {lab_pin.sym} 380 720 0 1 {name=l_380_720 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 900 0 0 {name=Mrestart
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 900 260 900 {lab=A_B}
C {lab_pin.sym} 260 900 0 0 {name=l_260_900 sig_type=std_logic lab=A_B}
N 340 870 340 840 {lab=X}
C {lab_pin.sym} 340 840 0 1 {name=l_340_840 sig_type=std_logic lab=X}
N 340 930 340 960 {lab=VSS}
C {lab_pin.sym} 340 960 0 1 {name=l_340_960 sig_type=std_logic lab=VSS}
N 340 900 380 900 {lab=VSS}
C {lab_pin.sym} 380 900 0 1 {name=l_380_900 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=Mclear
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 0 580 0 {lab=EN}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 sig_type=std_logic lab=EN}
N 660 -30 660 -60 {lab=VDD}
C {lab_pin.sym} 660 -60 0 1 {name=l_660_-60 sig_type=std_logic lab=VDD}
N 660 30 660 60 {lab=X}
C {lab_pin.sym} 660 60 0 1 {name=l_660_60 sig_type=std_logic lab=X}
N 660 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l_700_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 180 0 0 {name=Mcap
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 180 580 180 {lab=X}
C {lab_pin.sym} 580 180 0 0 {name=l_580_180 sig_type=std_logic lab=X}
N 660 150 660 120 {lab=VDD}
C {lab_pin.sym} 660 120 0 1 {name=l_660_120 sig_type=std_logic lab=VDD}
N 660 210 660 240 {lab=VDD}
C {lab_pin.sym} 660 240 0 1 {name=l_660_240 sig_type=std_logic lab=VDD}
N 660 180 700 180 {lab=VDD}
C {lab_pin.sym} 700 180 0 1 {name=l_700_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 180 0 0 {name=Msense_n
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 180 900 180 {lab=X}
C {lab_pin.sym} 900 180 0 0 {name=l_900_180 sig_type=std_logic lab=X}
N 980 150 980 120 {lab=Y_B}
C {lab_pin.sym} 980 120 0 1 {name=l_980_120 sig_type=std_logic lab=Y_B}
N 980 210 980 240 {lab=VSS}
C {lab_pin.sym} 980 240 0 1 {name=l_980_240 sig_type=std_logic lab=VSS}
N 980 180 1020 180 {lab=VSS}
C {lab_pin.sym} 1020 180 0 1 {name=l_1020_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Msense_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 0 900 0 {lab=X}
C {lab_pin.sym} 900 0 0 0 {name=l_900_0 sig_type=std_logic lab=X}
N 980 -30 980 -60 {lab=VDD}
C {lab_pin.sym} 980 -60 0 1 {name=l_980_-60 sig_type=std_logic lab=VDD}
N 980 30 980 60 {lab=Y_B}
C {lab_pin.sym} 980 60 0 1 {name=l_980_60 sig_type=std_logic lab=Y_B}
N 980 0 1020 0 {lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_1020_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 540 0 0 {name=Mout_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 540 900 540 {lab=Y_B}
C {lab_pin.sym} 900 540 0 0 {name=l_900_540 sig_type=std_logic lab=Y_B}
N 980 510 980 480 {lab=Y}
C {lab_pin.sym} 980 480 0 1 {name=l_980_480 sig_type=std_logic lab=Y}
N 980 570 980 600 {lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l_980_600 sig_type=std_logic lab=VSS}
N 980 540 1020 540 {lab=VSS}
C {lab_pin.sym} 1020 540 0 1 {name=l_1020_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 360 0 0 {name=Mout_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 360 900 360 {lab=Y_B}
C {lab_pin.sym} 900 360 0 0 {name=l_900_360 sig_type=std_logic lab=Y_B}
N 980 330 980 300 {lab=VDD}
C {lab_pin.sym} 980 300 0 1 {name=l_980_300 sig_type=std_logic lab=VDD}
N 980 390 980 420 {lab=Y}
C {lab_pin.sym} 980 420 0 1 {name=l_980_420 sig_type=std_logic lab=Y}
N 980 360 1020 360 {lab=VDD}
C {lab_pin.sym} 1020 360 0 1 {name=l_1020_360 sig_type=std_logic lab=VDD}
