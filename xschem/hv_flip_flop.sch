v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=D}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CK}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CKB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=RN}
C {opin.sym} -400 240 0 0 {name=p7 lab=Q}
C {opin.sym} -400 280 0 0 {name=p8 lab=QN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=Mmaster_in_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 180 -60 180 {lab=CKB}
C {lab_pin.sym} -60 180 0 0 {name=l_-60_180 sig_type=std_logic lab=CKB}
N 20 150 20 120 {lab=D}
C {lab_pin.sym} 20 120 0 1 {name=l_20_120 sig_type=std_logic lab=D}
N 20 210 20 240 {lab=MASTER}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=MASTER}
N 20 180 60 180 {lab=VSS}
C {lab_pin.sym} 60 180 0 1 {name=l_60_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mmaster_in_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=CK}
C {lab_pin.sym} -60 0 0 0 {name=l_-60_0 sig_type=std_logic lab=CK}
N 20 -30 20 -60 {lab=MASTER}
C {lab_pin.sym} 20 -60 0 1 {name=l_20_-60 sig_type=std_logic lab=MASTER}
N 20 30 20 60 {lab=D}
C {lab_pin.sym} 20 60 0 1 {name=l_20_60 sig_type=std_logic lab=D}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=Mmaster_out_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 540 -60 540 {lab=MASTER}
C {lab_pin.sym} -60 540 0 0 {name=l_-60_540 sig_type=std_logic lab=MASTER}
N 20 510 20 480 {lab=MASTER_B}
C {lab_pin.sym} 20 480 0 1 {name=l_20_480 sig_type=std_logic lab=MASTER_B}
N 20 570 20 600 {lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l_20_600 sig_type=std_logic lab=VSS}
N 20 540 60 540 {lab=VSS}
C {lab_pin.sym} 60 540 0 1 {name=l_60_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=Mmaster_out_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 360 -60 360 {lab=MASTER}
C {lab_pin.sym} -60 360 0 0 {name=l_-60_360 sig_type=std_logic lab=MASTER}
N 20 330 20 300 {lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l_20_300 sig_type=std_logic lab=VDD}
N 20 390 20 420 {lab=MASTER_B}
C {lab_pin.sym} 20 420 0 1 {name=l_20_420 sig_type=std_logic lab=MASTER_B}
N 20 360 60 360 {lab=VDD}
C {lab_pin.sym} 60 360 0 1 {name=l_60_360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=Mmaster_hold_up_a
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 0 260 0 {lab=MASTER_B}
C {lab_pin.sym} 260 0 0 0 {name=l_260_0 sig_type=std_logic lab=MASTER_B}
N 340 -30 340 -60 {lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l_340_-60 sig_type=std_logic lab=VDD}
N 340 30 340 60 {lab=MASTER_NOR}
C {lab_pin.sym} 340 60 0 1 {name=l_340_60 sig_type=std_logic lab=MASTER_NOR}
N 340 0 380 0 {lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l_380_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 180 0 0 {name=Mmaster_hold_up_b
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 180 260 180 {lab=CLEAR}
C {lab_pin.sym} 260 180 0 0 {name=l_260_180 sig_type=std_logic lab=CLEAR}
N 340 150 340 120 {lab=MASTER_NOR}
C {lab_pin.sym} 340 120 0 1 {name=l_340_120 sig_type=std_logic lab=MASTER_NOR}
N 340 210 340 240 {lab=MASTER_HOLD}
C {lab_pin.sym} 340 240 0 1 {name=l_340_240 sig_type=std_logic lab=MASTER_HOLD}
N 340 180 380 180 {lab=VDD}
C {lab_pin.sym} 380 180 0 1 {name=l_380_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 360 0 0 {name=Mmaster_hold_down_a
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 360 260 360 {lab=MASTER_B}
C {lab_pin.sym} 260 360 0 0 {name=l_260_360 sig_type=std_logic lab=MASTER_B}
N 340 330 340 300 {lab=MASTER_HOLD}
C {lab_pin.sym} 340 300 0 1 {name=l_340_300 sig_type=std_logic lab=MASTER_HOLD}
N 340 390 340 420 {lab=VSS}
C {lab_pin.sym} 340 420 0 1 {name=l_340_420 sig_type=std_logic lab=VSS}
N 340 360 380 360 {lab=VSS}
C {lab_pin.sym} 380 360 0 1 {name=l_380_360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 540 0 0 {name=Mmaster_hold_down_b
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 540 260 540 {lab=CLEAR}
C {lab_pin.sym} 260 540 0 0 {name=l_260_540 sig_type=std_logic lab=CLEAR}
N 340 510 340 480 {lab=MASTER_HOLD}
C {lab_pin.sym} 340 480 0 1 {name=l_340_480 sig_type=std_logic lab=MASTER_HOLD}
N 340 570 340 600 {lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_340_600 sig_type=std_logic lab=VSS}
N 340 540 380 540 {lab=VSS}
C {lab_pin.sym} 380 540 0 1 {name=l_380_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 900 0 0 {name=Mmaster_loop_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 900 260 900 {lab=CK}
C {lab_pin.sym} 260 900 0 0 {name=l_260_900 sig_type=std_logic lab=CK}
N 340 870 340 840 {lab=MASTER_HOLD}
C {lab_pin.sym} 340 840 0 1 {name=l_340_840 sig_type=std_logic lab=MASTER_HOLD}
N 340 930 340 960 {lab=MASTER}
C {lab_pin.sym} 340 960 0 1 {name=l_340_960 sig_type=std_logic lab=MASTER}
N 340 900 380 900 {lab=VSS}
C {lab_pin.sym} 380 900 0 1 {name=l_380_900 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 720 0 0 {name=Mmaster_loop_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 720 260 720 {lab=CKB}
C {lab_pin.sym} 260 720 0 0 {name=l_260_720 sig_type=std_logic lab=CKB}
N 340 690 340 660 {lab=MASTER}
C {lab_pin.sym} 340 660 0 1 {name=l_340_660 sig_type=std_logic lab=MASTER}
N 340 750 340 780 {lab=MASTER_HOLD}
C {lab_pin.sym} 340 780 0 1 {name=l_340_780 sig_type=std_logic lab=MASTER_HOLD}
N 340 720 380 720 {lab=VDD}
C {lab_pin.sym} 380 720 0 1 {name=l_380_720 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 0 {name=Mslave_in_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 180 580 180 {lab=CK}
C {lab_pin.sym} 580 180 0 0 {name=l_580_180 sig_type=std_logic lab=CK}
N 660 150 660 120 {lab=MASTER_B}
C {lab_pin.sym} 660 120 0 1 {name=l_660_120 sig_type=std_logic lab=MASTER_B}
N 660 210 660 240 {lab=SLAVE}
C {lab_pin.sym} 660 240 0 1 {name=l_660_240 sig_type=std_logic lab=SLAVE}
N 660 180 700 180 {lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=l_700_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=Mslave_in_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 0 580 0 {lab=CKB}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 sig_type=std_logic lab=CKB}
N 660 -30 660 -60 {lab=SLAVE}
C {lab_pin.sym} 660 -60 0 1 {name=l_660_-60 sig_type=std_logic lab=SLAVE}
N 660 30 660 60 {lab=MASTER_B}
C {lab_pin.sym} 660 60 0 1 {name=l_660_60 sig_type=std_logic lab=MASTER_B}
N 660 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l_700_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 540 0 0 {name=Mslave_out_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 540 580 540 {lab=SLAVE}
C {lab_pin.sym} 580 540 0 0 {name=l_580_540 sig_type=std_logic lab=SLAVE}
N 660 510 660 480 {lab=Q}
C {lab_pin.sym} 660 480 0 1 {name=l_660_480 sig_type=std_logic lab=Q}
N 660 570 660 600 {lab=VSS}
C {lab_pin.sym} 660 600 0 1 {name=l_660_600 sig_type=std_logic lab=VSS}
N 660 540 700 540 {lab=VSS}
C {lab_pin.sym} 700 540 0 1 {name=l_700_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 360 0 0 {name=Mslave_out_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 360 580 360 {lab=SLAVE}
C {lab_pin.sym} 580 360 0 0 {name=l_580_360 sig_type=std_logic lab=SLAVE}
N 660 330 660 300 {lab=VDD}
C {lab_pin.sym} 660 300 0 1 {name=l_660_300 sig_type=std_logic lab=VDD}
N 660 390 660 420 {lab=Q}
C {lab_pin.sym} 660 420 0 1 {name=l_660_420 sig_type=std_logic lab=Q}
N 660 360 700 360 {lab=VDD}
C {lab_pin.sym} 700 360 0 1 {name=l_700_360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 360 0 0 {name=Mslave_hold_down_a
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 360 900 360 {lab=Q}
C {lab_pin.sym} 900 360 0 0 {name=l_900_360 sig_type=std_logic lab=Q}
N 980 330 980 300 {lab=SLAVE_HOLD}
C {lab_pin.sym} 980 300 0 1 {name=l_980_300 sig_type=std_logic lab=SLAVE_HOLD}
N 980 390 980 420 {lab=SLAVE_NAND}
C {lab_pin.sym} 980 420 0 1 {name=l_980_420 sig_type=std_logic lab=SLAVE_NAND}
N 980 360 1020 360 {lab=VSS}
C {lab_pin.sym} 1020 360 0 1 {name=l_1020_360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 540 0 0 {name=Mslave_hold_down_b
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 540 900 540 {lab=RN}
C {lab_pin.sym} 900 540 0 0 {name=l_900_540 sig_type=std_logic lab=RN}
N 980 510 980 480 {lab=SLAVE_NAND}
C {lab_pin.sym} 980 480 0 1 {name=l_980_480 sig_type=std_logic lab=SLAVE_NAND}
N 980 570 980 600 {lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l_980_600 sig_type=std_logic lab=VSS}
N 980 540 1020 540 {lab=VSS}
C {lab_pin.sym} 1020 540 0 1 {name=l_1020_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Mslave_hold_up_a
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 0 900 0 {lab=Q}
C {lab_pin.sym} 900 0 0 0 {name=l_900_0 sig_type=std_logic lab=Q}
N 980 -30 980 -60 {lab=VDD}
C {lab_pin.sym} 980 -60 0 1 {name=l_980_-60 sig_type=std_logic lab=VDD}
N 980 30 980 60 {lab=SLAVE_HOLD}
C {lab_pin.sym} 980 60 0 1 {name=l_980_60 sig_type=std_logic lab=SLAVE_HOLD}
N 980 0 1020 0 {lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_1020_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 180 0 0 {name=Mslave_hold_up_b
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 180 900 180 {lab=RN}
C {lab_pin.sym} 900 180 0 0 {name=l_900_180 sig_type=std_logic lab=RN}
N 980 150 980 120 {lab=VDD}
C {lab_pin.sym} 980 120 0 1 {name=l_980_120 sig_type=std_logic lab=VDD}
N 980 210 980 240 {lab=SLAVE_HOLD}
C {lab_pin.sym} 980 240 0 1 {name=l_980_240 sig_type=std_logic lab=SLAVE_HOLD}
N 980 180 1020 180 {lab=VDD}
C {lab_pin.sym} 1020 180 0 1 {name=l_1020_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 900 0 0 {name=Mslave_loop_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 900 900 900 {lab=CKB}
C {lab_pin.sym} 900 900 0 0 {name=l_900_900 sig_type=std_logic lab=CKB}
N 980 870 980 840 {lab=SLAVE_HOLD}
C {lab_pin.sym} 980 840 0 1 {name=l_980_840 sig_type=std_logic lab=SLAVE_HOLD}
N 980 930 980 960 {lab=SLAVE}
C {lab_pin.sym} 980 960 0 1 {name=l_980_960 sig_type=std_logic lab=SLAVE}
N 980 900 1020 900 {lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l_1020_900 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 720 0 0 {name=Mslave_loop_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 720 900 720 {lab=CK}
C {lab_pin.sym} 900 720 0 0 {name=l_900_720 sig_type=std_logic lab=CK}
N 980 690 980 660 {lab=SLAVE}
C {lab_pin.sym} 980 660 0 1 {name=l_980_660 sig_type=std_logic lab=SLAVE}
N 980 750 980 780 {lab=SLAVE_HOLD}
C {lab_pin.sym} 980 780 0 1 {name=l_980_780 sig_type=std_logic lab=SLAVE_HOLD}
N 980 720 1020 720 {lab=VDD}
C {lab_pin.sym} 1020 720 0 1 {name=l_1020_720 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 180 0 0 {name=Mqn_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 180 1220 180 {lab=Q}
C {lab_pin.sym} 1220 180 0 0 {name=l_1220_180 sig_type=std_logic lab=Q}
N 1300 150 1300 120 {lab=QN}
C {lab_pin.sym} 1300 120 0 1 {name=l_1300_120 sig_type=std_logic lab=QN}
N 1300 210 1300 240 {lab=VSS}
C {lab_pin.sym} 1300 240 0 1 {name=l_1300_240 sig_type=std_logic lab=VSS}
N 1300 180 1340 180 {lab=VSS}
C {lab_pin.sym} 1340 180 0 1 {name=l_1340_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=Mqn_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 0 1220 0 {lab=Q}
C {lab_pin.sym} 1220 0 0 0 {name=l_1220_0 sig_type=std_logic lab=Q}
N 1300 -30 1300 -60 {lab=VDD}
C {lab_pin.sym} 1300 -60 0 1 {name=l_1300_-60 sig_type=std_logic lab=VDD}
N 1300 30 1300 60 {lab=QN}
C {lab_pin.sym} 1300 60 0 1 {name=l_1300_60 sig_type=std_logic lab=QN}
N 1300 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l_1340_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 540 0 0 {name=Mclear_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 540 1220 540 {lab=RN}
C {lab_pin.sym} 1220 540 0 0 {name=l_1220_540 sig_type=std_logic lab=RN}
N 1300 510 1300 480 {lab=CLEAR}
C {lab_pin.sym} 1300 480 0 1 {name=l_1300_480 sig_type=std_logic lab=CLEAR}
N 1300 570 1300 600 {lab=VSS}
C {lab_pin.sym} 1300 600 0 1 {name=l_1300_600 sig_type=std_logic lab=VSS}
N 1300 540 1340 540 {lab=VSS}
C {lab_pin.sym} 1340 540 0 1 {name=l_1340_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 360 0 0 {name=Mclear_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 360 1220 360 {lab=RN}
C {lab_pin.sym} 1220 360 0 0 {name=l_1220_360 sig_type=std_logic lab=RN}
N 1300 330 1300 300 {lab=VDD}
C {lab_pin.sym} 1300 300 0 1 {name=l_1300_300 sig_type=std_logic lab=VDD}
N 1300 390 1300 420 {lab=CLEAR}
C {lab_pin.sym} 1300 420 0 1 {name=l_1300_420 sig_type=std_logic lab=CLEAR}
N 1300 360 1340 360 {lab=VDD}
C {lab_pin.sym} 1340 360 0 1 {name=l_1340_360 sig_type=std_logic lab=VDD}
