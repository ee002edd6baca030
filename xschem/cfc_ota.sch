v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Men_inv_p
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=EN}
C {lab_pin.sym} -60 0 0 0 {name=l_-60_0 sig_type=std_logic lab=EN}
N 20 -30 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l_20_-60 sig_type=std_logic lab=VDD}
N 20 30 20 60 {lab=EN_B}
C {lab_pin.sym} 20 60 0 1 {name=l_20_60 sig_type=std_logic lab=EN_B}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=Men_inv_n
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 180 -60 180 {lab=EN}
C {lab_pin.sym} -60 180 0 0 {name=l_-60_180 sig_type=std_logic lab=EN}
N 20 150 20 120 {lab=EN_B}
C {lab_pin.sym} 20 120 0 1 {name=l_20_120 sig_type=std_logic lab=EN_B}
N 20 210 20 240 {lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=VSS}
N 20 180 60 180 {lab=VSS}
C {lab_pin.sym} 60 180 0 1 {name=l_60_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=Moff_bias_p
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 360 -60 360 {lab=EN}
C {lab_pin.sym} -60 360 0 0 {name=l_-60_360 sig_type=std_logic lab=EN}
N 20 330 20 300 {lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l_20_300 sig_type=std_logic lab=VDD}
N 20 390 20 420 {lab=BIAS_P}
C {lab_pin.sym} 20 420 0 1 {name=l_20_420 sig_type=std_logic lab=BIAS_P}
N 20 360 60 360 {lab=VDD}
C {lab_pin.sym} 60 360 0 1 {name=l_60_360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=Moff_ibias
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 540 -60 540 {lab=EN}
C {lab_pin.sym} -60 540 0 0 {name=l_-60_540 sig_type=std_logic lab=EN}
N 20 510 20 480 {lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l_20_480 sig_type=std_logic lab=VDD}
N 20 570 20 600 {lab=IBIAS}
C {lab_pin.sym} 20 600 0 1 {name=l_20_600 sig_type=std_logic lab=IBIAS}
N 20 540 60 540 {lab=VDD}
C {lab_pin.sym} 60 540 0 1 {name=l_60_540 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=Moff_bias_n
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 720 -60 720 {lab=EN_B}
C {lab_pin.sym} -60 720 0 0 {name=l_-60_720 sig_type=std_logic lab=EN_B}
N 20 690 20 660 {lab=BIAS_N}
C {lab_pin.sym} 20 660 0 1 {name=l_20_660 sig_type=std_logic lab=BIAS_N}
N 20 750 20 780 {lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l_20_780 sig_type=std_logic lab=VSS}
N 20 720 60 720 {lab=VSS}
C {lab_pin.sym} 60 720 0 1 {name=l_60_720 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Moff_casc_n
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 900 -60 900 {lab=EN_B}
C {lab_pin.sym} -60 900 0 0 {name=l_-60_900 sig_type=std_logic lab=EN_B}
N 20 870 20 840 {lab=CASC_N}
C {lab_pin.sym} 20 840 0 1 {name=l_20_840 sig_type=std_logic lab=CASC_N}
N 20 930 20 960 {lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l_20_960 sig_type=std_logic lab=VSS}
N 20 900 60 900 {lab=VSS}
C {lab_pin.sym} 60 900 0 1 {name=l_60_900 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=Moff_start
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 1080 -60 1080 {lab=EN_B}
C {lab_pin.sym} -60 1080 0 0 {name=l_-60_1080 sig_type=std_logic lab=EN_B}
N 20 1050 20 1020 {lab=START}
C {lab_pin.sym} 20 1020 0 1 {name=l_20_1020 sig_type=std_logic lab=START}
N 20 1110 20 1140 {lab=VSS}
C {lab_pin.sym} 20 1140 0 1 {name=l_20_1140 sig_type=std_logic lab=VSS}
N 20 1080 60 1080 {lab=VSS}
C {lab_pin.sym} 60 1080 0 1 {name=l_60_1080 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1260 0 0 {name=Moff_out
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 1260 -60 1260 {lab=EN_B}
C {lab_pin.sym} -60 1260 0 0 {name=l_-60_1260 sig_type=std_logic lab=EN_B}
N 20 1230 20 1200 {lab=OUT}
C {lab_pin.sym} 20 1200 0 1 {name=l_20_1200 sig_type=std_logic lab=OUT}
N 20 1290 20 1320 {lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l_20_1320 sig_type=std_logic lab=VSS}
N 20 1260 60 1260 {lab=VSS}
C {lab_pin.sym} 60 1260 0 1 {name=l_60_1260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=Mgen_diode
l=2u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 0 260 0 {lab=BIAS_P}
C {lab_pin.sym} 260 0 0 0 {name=l_260_0 sig_type=std_logic lab=BIAS_P}
N 340 -30 340 -60 {lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l_340_-60 sig_type=std_logic lab=VDD}
N 340 30 340 60 {lab=BIAS_P}
C {lab_pin.sym} 340 60 0 1 {name=l_340_60 sig_type=std_logic lab=BIAS_P}
N 340 0 380 0 {lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l_380_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 180 0 0 {name=Mgen_ratio
l=2u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 300 180 260 180 {lab=BIAS_P}
C {lab_pin.sym} 260 180 0 0 {name=l_260_180 sig_type=std_logic lab=BIAS_P}
N 340 150 340 120 {lab=GEN_SOURCE}
C {lab_pin.sym} 340 120 0 1 {name=l_340_120 sig_type=std_logic lab=GEN_SOURCE}
N 340 210 340 240 {lab=BIAS_N}
C {lab_pin.sym} 340 240 0 1 {name=l_340_240 sig_type=std_logic lab=BIAS_N}
N 340 180 380 180 {lab=VDD}
C {lab_pin.sym} 380 180 0 1 {name=l_380_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 320 360 0 0 {name=Rgen_1
w=0.5u
l=36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 330 320 300 {lab=VDD}
C {lab_pin.sym} 320 300 0 1 {name=l_320_300 sig_type=std_logic lab=VDD}
N 320 390 320 420 {lab=GEN_R1}
C {lab_pin.sym} 320 420 0 1 {name=l_320_420 sig_type=std_logic lab=GEN_R1}
C {sg13g2_pr/rppd.sym} 320 540 0 0 {name=Rgen_2
w=0.5u
l=36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 510 320 480 {lab=GEN_R1}
C {lab_pin.sym} 320 480 0 1 {name=l_320_480 sig_type=std_logic lab=GEN_R1}
N 320 570 320 600 {lab=GEN_R2}
C {lab_pin.sym} 320 600 0 1 {name=l_320_600 sig_type=std_logic lab=GEN_R2}
C {sg13g2_pr/rppd.sym} 320 720 0 0 {name=Rgen_3
w=0.5u
l=36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 690 320 660 {lab=GEN_R2}
C {lab_pin.sym} 320 660 0 1 {name=l_320_660 sig_type=std_logic lab=GEN_R2}
N 320 750 320 780 {lab=GEN_R3}
C {lab_pin.sym} 320 780 0 1 {name=l_320_780 sig_type=std_logic lab=GEN_R3}
C {sg13g2_pr/rppd.sym} 320 900 0 0 {name=Rgen_4
w=0.5u
l=36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 870 320 840 {lab=GEN_R3}
C {lab_pin.sym} 320 840 0 1 {name=l_320_840 sig_type=std_logic lab=GEN_R3}
N 320 930 320 960 {lab=GEN_R4}
C {lab_pin.sym} 320 960 0 1 {name=l_320_960 sig_type=std_logic lab=GEN_R4}
C {sg13g2_pr/rppd.sym} 320 1080 0 0 {name=Rgen_5
w=0.5u
l=36u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 320 1050 320 1020 {lab=GEN_R4}
C {lab_pin.sym} 320 1020 0 1 {name=l_320_1020 sig_type=std_logic lab=GEN_R4}
N 320 1110 320 1140 {lab=GEN_SOURCE}
C {lab_pin.sym} 320 1140 0 1 {name=l_320_1140 sig_type=std_logic lab=GEN_SOURCE}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1260 0 0 {name=Mgen_sink_diode
l=16u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 1260 260 1260 {lab=BIAS_N}
C {lab_pin.sym} 260 1260 0 0 {name=l_260_1260 sig_type=std_logic lab=BIAS_N}
N 340 1230 340 1200 {lab=BIAS_N}
C {lab_pin.sym} 340 1200 0 1 {name=l_340_1200 sig_type=std_logic lab=BIAS_N}
N 340 1290 340 1320 {lab=VSS}
C {lab_pin.sym} 340 1320 0 1 {name=l_340_1320 sig_type=std_logic lab=VSS}
N 340 1260 380 1260 {lab=VSS}
C {lab_pin.sym} 380 1260 0 1 {name=l_380_1260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1440 0 0 {name=Mgen_sink
l=16u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 1440 260 1440 {lab=BIAS_N}
C {lab_pin.sym} 260 1440 0 0 {name=l_260_1440 sig_type=std_logic lab=BIAS_N}
N 340 1410 340 1380 {lab=BIAS_P}
C {lab_pin.sym} 340 1380 0 1 {name=l_340_1380 sig_type=std_logic lab=BIAS_P}
N 340 1470 340 1500 {lab=VSS}
C {lab_pin.sym} 340 1500 0 1 {name=l_340_1500 sig_type=std_logic lab=VSS}
N 340 1440 380 1440 {lab=VSS}
C {lab_pin.sym} 380 1440 0 1 {name=l_380_1440 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=Mstart_pullup
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 0 580 0 {lab=IBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l_580_0 sig_type=std_logic lab=IBIAS}
N 660 -30 660 -60 {lab=VDD}
C {lab_pin.sym} 660 -60 0 1 {name=l_660_-60 sig_type=std_logic lab=VDD}
N 660 30 660 60 {lab=START}
C {lab_pin.sym} 660 60 0 1 {name=l_660_60 sig_type=std_logic lab=START}
N 660 0 700 0 {lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l_700_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 180 0 0 {name=Mstart_sense
l=16u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 180 580 180 {lab=BIAS_N}
C {lab_pin.sym} 580 180 0 0 {name=l_580_180 sig_type=std_logic lab=BIAS_N}
N 660 150 660 120 {lab=START}
C {lab_pin.sym} 660 120 0 1 {name=l_660_120 sig_type=std_logic lab=START}
N 660 210 660 240 {lab=VSS}
C {lab_pin.sym} 660 240 0 1 {name=l_660_240 sig_type=std_logic lab=VSS}
N 660 180 700 180 {lab=VSS}
C {lab_pin.sym} 700 180 0 1 {name=l_700_180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 360 0 0 {name=Mstart_kick
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 360 580 360 {lab=START}
C {lab_pin.sym} 580 360 0 0 {name=l_580_360 sig_type=std_logic lab=START}
N 660 330 660 300 {lab=BIAS_P}
C {lab_pin.sym} 660 300 0 1 {name=l_660_300 sig_type=std_logic lab=BIAS_P}
N 660 390 660 420 {lab=VSS}
C {lab_pin.sym} 660 420 0 1 {name=l_660_420 sig_type=std_logic lab=VSS}
N 660 360 700 360 {lab=VSS}
C {lab_pin.sym} 700 360 0 1 {name=l_700_360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 540 0 0 {name=Mibias_diode
l=20u
w=4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 540 580 540 {lab=IBIAS}
C {lab_pin.sym} 580 540 0 0 {name=l_580_540 sig_type=std_logic lab=IBIAS}
N 660 510 660 480 {lab=VDD}
C {lab_pin.sym} 660 480 0 1 {name=l_660_480 sig_type=std_logic lab=VDD}
N 660 570 660 600 {lab=IBIAS}
C {lab_pin.sym} 660 600 0 1 {name=l_660_600 sig_type=std_logic lab=IBIAS}
N 660 540 700 540 {lab=VDD}
C {lab_pin.sym} 700 540 0 1 {name=l_700_540 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 720 0 0 {name=Mibias_ncasc
l=20u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 620 720 580 720 {lab=IBIAS}
C {lab_pin.sym} 580 720 0 0 {name=l_580_720 sig_type=std_logic lab=IBIAS}
N 660 690 660 660 {lab=VDD}
C {lab_pin.sym} 660 660 0 1 {name=l_660_660 sig_type=std_logic lab=VDD}
N 660 750 660 780 {lab=CASC_N}
C {lab_pin.sym} 660 780 0 1 {name=l_660_780 sig_type=std_logic lab=CASC_N}
N 660 720 700 720 {lab=VDD}
C {lab_pin.sym} 700 720 0 1 {name=l_700_720 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 900 0 0 {name=Mbias_ncasc
l=16u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 620 900 580 900 {lab=CASC_N}
C {lab_pin.sym} 580 900 0 0 {name=l_580_900 sig_type=std_logic lab=CASC_N}
N 660 870 660 840 {lab=CASC_N}
C {lab_pin.sym} 660 840 0 1 {name=l_660_840 sig_type=std_logic lab=CASC_N}
N 660 930 660 960 {lab=VSS}
C {lab_pin.sym} 660 960 0 1 {name=l_660_960 sig_type=std_logic lab=VSS}
N 660 900 700 900 {lab=VSS}
C {lab_pin.sym} 700 900 0 1 {name=l_700_900 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Mtail
l=2u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 0 900 0 {lab=BIAS_P}
C {lab_pin.sym} 900 0 0 0 {name=l_900_0 sig_type=std_logic lab=BIAS_P}
N 980 -30 980 -60 {lab=VDD}
C {lab_pin.sym} 980 -60 0 1 {name=l_980_-60 sig_type=std_logic lab=VDD}
N 980 30 980 60 {lab=TAIL}
C {lab_pin.sym} 980 60 0 1 {name=l_980_60 sig_type=std_logic lab=TAIL}
N 980 0 1020 0 {lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_1020_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 180 0 0 {name=Minput_a
l=0.7u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 180 900 180 {lab=INP}
C {lab_pin.sym} 900 180 0 0 {name=l_900_180 sig_type=std_logic lab=INP}
N 980 150 980 120 {lab=TAIL}
C {lab_pin.sym} 980 120 0 1 {name=l_980_120 sig_type=std_logic lab=TAIL}
N 980 210 980 240 {lab=FOLD_A}
C {lab_pin.sym} 980 240 0 1 {name=l_980_240 sig_type=std_logic lab=FOLD_A}
N 980 180 1020 180 {lab=VDD}
C {lab_pin.sym} 1020 180 0 1 {name=l_1020_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 360 0 0 {name=Minput_b
l=0.7u
w=20u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 360 900 360 {lab=INN}
C {lab_pin.sym} 900 360 0 0 {name=l_900_360 sig_type=std_logic lab=INN}
N 980 330 980 300 {lab=TAIL}
C {lab_pin.sym} 980 300 0 1 {name=l_980_300 sig_type=std_logic lab=TAIL}
N 980 390 980 420 {lab=FOLD_B}
C {lab_pin.sym} 980 420 0 1 {name=l_980_420 sig_type=std_logic lab=FOLD_B}
N 980 360 1020 360 {lab=VDD}
C {lab_pin.sym} 1020 360 0 1 {name=l_1020_360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 540 0 0 {name=Msink_a
l=16u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 540 900 540 {lab=BIAS_N}
C {lab_pin.sym} 900 540 0 0 {name=l_900_540 sig_type=std_logic lab=BIAS_N}
N 980 510 980 480 {lab=FOLD_A}
C {lab_pin.sym} 980 480 0 1 {name=l_980_480 sig_type=std_logic lab=FOLD_A}
N 980 570 980 600 {lab=VSS}
C {lab_pin.sym} 980 600 0 1 {name=l_980_600 sig_type=std_logic lab=VSS}
N 980 540 1020 540 {lab=VSS}
C {lab_pin.sym} 1020 540 0 1 {name=l_1020_540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 720 0 0 {name=Msink_b
l=16u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 720 900 720 {lab=BIAS_N}
C {lab_pin.sym} 900 720 0 0 {name=l_900_720 sig_type=std_logic lab=BIAS_N}
N 980 690 980 660 {lab=FOLD_B}
C {lab_pin.sym} 980 660 0 1 {name=l_980_660 sig_type=std_logic lab=FOLD_B}
N 980 750 980 780 {lab=VSS}
C {lab_pin.sym} 980 780 0 1 {name=l_980_780 sig_type=std_logic lab=VSS}
N 980 720 1020 720 {lab=VSS}
C {lab_pin.sym} 1020 720 0 1 {name=l_1020_720 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=Mload_a
l=4u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 0 1220 0 {lab=LOAD_GATE}
C {lab_pin.sym} 1220 0 0 0 {name=l_1220_0 sig_type=std_logic lab=LOAD_GATE}
N 1300 -30 1300 -60 {lab=VDD}
C {lab_pin.sym} 1300 -60 0 1 {name=l_1300_-60 sig_type=std_logic lab=VDD}
N 1300 30 1300 60 {lab=LOAD_A}
C {lab_pin.sym} 1300 60 0 1 {name=l_1300_60 sig_type=std_logic lab=LOAD_A}
N 1300 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l_1340_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 180 0 0 {name=Mload_b
l=4u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 180 1220 180 {lab=LOAD_GATE}
C {lab_pin.sym} 1220 180 0 0 {name=l_1220_180 sig_type=std_logic lab=LOAD_GATE}
N 1300 150 1300 120 {lab=VDD}
C {lab_pin.sym} 1300 120 0 1 {name=l_1300_120 sig_type=std_logic lab=VDD}
N 1300 210 1300 240 {lab=LOAD_B}
C {lab_pin.sym} 1300 240 0 1 {name=l_1300_240 sig_type=std_logic lab=LOAD_B}
N 1300 180 1340 180 {lab=VDD}
C {lab_pin.sym} 1340 180 0 1 {name=l_1340_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 360 0 0 {name=Mload_casc_a
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 360 1220 360 {lab=IBIAS}
C {lab_pin.sym} 1220 360 0 0 {name=l_1220_360 sig_type=std_logic lab=IBIAS}
N 1300 330 1300 300 {lab=LOAD_A}
C {lab_pin.sym} 1300 300 0 1 {name=l_1300_300 sig_type=std_logic lab=LOAD_A}
N 1300 390 1300 420 {lab=LOAD_GATE}
C {lab_pin.sym} 1300 420 0 1 {name=l_1300_420 sig_type=std_logic lab=LOAD_GATE}
N 1300 360 1340 360 {lab=VDD}
C {lab_pin.sym} 1340 360 0 1 {name=l_1340_360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 540 0 0 {name=Mload_casc_b
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1260 540 1220 540 {lab=IBIAS}
C {lab_pin.sym} 1220 540 0 0 {name=l_1220_540 sig_type=std_logic lab=IBIAS}
N 1300 510 1300 480 {lab=LOAD_B}
C {lab_pin.sym} 1300 480 0 1 {name=l_1300_480 sig_type=std_logic lab=LOAD_B}
N 1300 570 1300 600 {lab=OUT}
C {lab_pin.sym} 1300 600 0 1 {name=l_1300_600 sig_type=std_logic lab=OUT}
N 1300 540 1340 540 {lab=VDD}
C {lab_pin.sym} 1340 540 0 1 {name=l_1340_540 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 720 0 0 {name=Mcasc_n_a
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 720 1220 720 {lab=CASC_N}
C {lab_pin.sym} 1220 720 0 0 {name=l_1220_720 sig_type=std_logic lab=CASC_N}
N 1300 690 1300 660 {lab=LOAD_GATE}
C {lab_pin.sym} 1300 660 0 1 {name=l_1300_660 sig_type=std_logic lab=LOAD_GATE}
N 1300 750 1300 780 {lab=FOLD_A}
C {lab_pin.sym} 1300 780 0 1 {name=l_1300_780 sig_type=std_logic lab=FOLD_A}
N 1300 720 1340 720 {lab=VSS}
C {lab_pin.sym} 1340 720 0 1 {name=l_1340_720 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 900 0 0 {name=Mcasc_n_b
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 900 1220 900 {lab=CASC_N}
C {lab_pin.sym} 1220 900 0 0 {name=l_1220_900 sig_type=std_logic lab=CASC_N}
N 1300 870 1300 840 {lab=OUT}
C {lab_pin.sym} 1300 840 0 1 {name=l_1300_840 sig_type=std_logic lab=OUT}
N 1300 930 1300 960 {lab=FOLD_B}
C {lab_pin.sym} 1300 960 0 1 {name=l_1300_960 sig_type=std_logic lab=FOLD_B}
N 1300 900 1340 900 {lab=VSS}
C {lab_pin.sym} 1340 900 0 1 {name=l_1340_900 sig_type=std_logic lab=VSS}
