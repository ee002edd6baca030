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
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 120 0 0 {name=Msink_a_1_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 120 1640 120 {lab=BIAS_N}
C {lab_pin.sym} 1640 120 0 0 {name=l_1640_120 sig_type=std_logic lab=BIAS_N}
N 1720 120 1760 120 {lab=VSS}
C {lab_pin.sym} 1760 120 0 1 {name=l_1760_120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=Msink_a_1_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 0 1640 0 {lab=BIAS_N}
C {lab_pin.sym} 1640 0 0 0 {name=l_1640_0 sig_type=std_logic lab=BIAS_N}
N 1720 0 1760 0 {lab=VSS}
C {lab_pin.sym} 1760 0 0 1 {name=l_1760_0 sig_type=std_logic lab=VSS}
N 1720 -30 1720 -60 {lab=FOLD_A}
C {lab_pin.sym} 1720 -60 0 1 {name=l_1720_-60 sig_type=std_logic lab=FOLD_A}
N 1720 150 1720 180 {lab=VSS}
C {lab_pin.sym} 1720 180 0 1 {name=l_1720_180 sig_type=std_logic lab=VSS}
N 1720 30 1720 60 {lab=SINK_A_1}
N 1720 60 1720 90 {lab=SINK_A_1}
C {lab_pin.sym} 1720 60 0 1 {name=l_1720_60 sig_type=std_logic lab=SINK_A_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 420 0 0 {name=Msink_a_2_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 420 1640 420 {lab=BIAS_N}
C {lab_pin.sym} 1640 420 0 0 {name=l_1640_420 sig_type=std_logic lab=BIAS_N}
N 1720 420 1760 420 {lab=VSS}
C {lab_pin.sym} 1760 420 0 1 {name=l_1760_420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=Msink_a_2_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 300 1640 300 {lab=BIAS_N}
C {lab_pin.sym} 1640 300 0 0 {name=l_1640_300 sig_type=std_logic lab=BIAS_N}
N 1720 300 1760 300 {lab=VSS}
C {lab_pin.sym} 1760 300 0 1 {name=l_1760_300 sig_type=std_logic lab=VSS}
N 1720 270 1720 240 {lab=FOLD_A}
C {lab_pin.sym} 1720 240 0 1 {name=l_1720_240 sig_type=std_logic lab=FOLD_A}
N 1720 450 1720 480 {lab=VSS}
C {lab_pin.sym} 1720 480 0 1 {name=l_1720_480 sig_type=std_logic lab=VSS}
N 1720 330 1720 360 {lab=SINK_A_2}
N 1720 360 1720 390 {lab=SINK_A_2}
C {lab_pin.sym} 1720 360 0 1 {name=l_1720_360 sig_type=std_logic lab=SINK_A_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 720 0 0 {name=Msink_a_3_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 720 1640 720 {lab=BIAS_N}
C {lab_pin.sym} 1640 720 0 0 {name=l_1640_720 sig_type=std_logic lab=BIAS_N}
N 1720 720 1760 720 {lab=VSS}
C {lab_pin.sym} 1760 720 0 1 {name=l_1760_720 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 0 {name=Msink_a_3_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 600 1640 600 {lab=BIAS_N}
C {lab_pin.sym} 1640 600 0 0 {name=l_1640_600 sig_type=std_logic lab=BIAS_N}
N 1720 600 1760 600 {lab=VSS}
C {lab_pin.sym} 1760 600 0 1 {name=l_1760_600 sig_type=std_logic lab=VSS}
N 1720 570 1720 540 {lab=FOLD_A}
C {lab_pin.sym} 1720 540 0 1 {name=l_1720_540 sig_type=std_logic lab=FOLD_A}
N 1720 750 1720 780 {lab=VSS}
C {lab_pin.sym} 1720 780 0 1 {name=l_1720_780 sig_type=std_logic lab=VSS}
N 1720 630 1720 660 {lab=SINK_A_3}
N 1720 660 1720 690 {lab=SINK_A_3}
C {lab_pin.sym} 1720 660 0 1 {name=l_1720_660 sig_type=std_logic lab=SINK_A_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1020 0 0 {name=Msink_a_4_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 1020 1640 1020 {lab=BIAS_N}
C {lab_pin.sym} 1640 1020 0 0 {name=l_1640_1020 sig_type=std_logic lab=BIAS_N}
N 1720 1020 1760 1020 {lab=VSS}
C {lab_pin.sym} 1760 1020 0 1 {name=l_1760_1020 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 900 0 0 {name=Msink_a_4_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 900 1640 900 {lab=BIAS_N}
C {lab_pin.sym} 1640 900 0 0 {name=l_1640_900 sig_type=std_logic lab=BIAS_N}
N 1720 900 1760 900 {lab=VSS}
C {lab_pin.sym} 1760 900 0 1 {name=l_1760_900 sig_type=std_logic lab=VSS}
N 1720 870 1720 840 {lab=FOLD_A}
C {lab_pin.sym} 1720 840 0 1 {name=l_1720_840 sig_type=std_logic lab=FOLD_A}
N 1720 1050 1720 1080 {lab=VSS}
C {lab_pin.sym} 1720 1080 0 1 {name=l_1720_1080 sig_type=std_logic lab=VSS}
N 1720 930 1720 960 {lab=SINK_A_4}
N 1720 960 1720 990 {lab=SINK_A_4}
C {lab_pin.sym} 1720 960 0 1 {name=l_1720_960 sig_type=std_logic lab=SINK_A_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 120 0 0 {name=Msink_b_1_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 120 1960 120 {lab=BIAS_N}
C {lab_pin.sym} 1960 120 0 0 {name=l_1960_120 sig_type=std_logic lab=BIAS_N}
N 2040 120 2080 120 {lab=VSS}
C {lab_pin.sym} 2080 120 0 1 {name=l_2080_120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=Msink_b_1_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 0 1960 0 {lab=BIAS_N}
C {lab_pin.sym} 1960 0 0 0 {name=l_1960_0 sig_type=std_logic lab=BIAS_N}
N 2040 0 2080 0 {lab=VSS}
C {lab_pin.sym} 2080 0 0 1 {name=l_2080_0 sig_type=std_logic lab=VSS}
N 2040 -30 2040 -60 {lab=FOLD_B}
C {lab_pin.sym} 2040 -60 0 1 {name=l_2040_-60 sig_type=std_logic lab=FOLD_B}
N 2040 150 2040 180 {lab=VSS}
C {lab_pin.sym} 2040 180 0 1 {name=l_2040_180 sig_type=std_logic lab=VSS}
N 2040 30 2040 60 {lab=SINK_B_1}
N 2040 60 2040 90 {lab=SINK_B_1}
C {lab_pin.sym} 2040 60 0 1 {name=l_2040_60 sig_type=std_logic lab=SINK_B_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 420 0 0 {name=Msink_b_2_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 420 1960 420 {lab=BIAS_N}
C {lab_pin.sym} 1960 420 0 0 {name=l_1960_420 sig_type=std_logic lab=BIAS_N}
N 2040 420 2080 420 {lab=VSS}
C {lab_pin.sym} 2080 420 0 1 {name=l_2080_420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 300 0 0 {name=Msink_b_2_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 300 1960 300 {lab=BIAS_N}
C {lab_pin.sym} 1960 300 0 0 {name=l_1960_300 sig_type=std_logic lab=BIAS_N}
N 2040 300 2080 300 {lab=VSS}
C {lab_pin.sym} 2080 300 0 1 {name=l_2080_300 sig_type=std_logic lab=VSS}
N 2040 270 2040 240 {lab=FOLD_B}
C {lab_pin.sym} 2040 240 0 1 {name=l_2040_240 sig_type=std_logic lab=FOLD_B}
N 2040 450 2040 480 {lab=VSS}
C {lab_pin.sym} 2040 480 0 1 {name=l_2040_480 sig_type=std_logic lab=VSS}
N 2040 330 2040 360 {lab=SINK_B_2}
N 2040 360 2040 390 {lab=SINK_B_2}
C {lab_pin.sym} 2040 360 0 1 {name=l_2040_360 sig_type=std_logic lab=SINK_B_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 720 0 0 {name=Msink_b_3_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 720 1960 720 {lab=BIAS_N}
C {lab_pin.sym} 1960 720 0 0 {name=l_1960_720 sig_type=std_logic lab=BIAS_N}
N 2040 720 2080 720 {lab=VSS}
C {lab_pin.sym} 2080 720 0 1 {name=l_2080_720 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 600 0 0 {name=Msink_b_3_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 600 1960 600 {lab=BIAS_N}
C {lab_pin.sym} 1960 600 0 0 {name=l_1960_600 sig_type=std_logic lab=BIAS_N}
N 2040 600 2080 600 {lab=VSS}
C {lab_pin.sym} 2080 600 0 1 {name=l_2080_600 sig_type=std_logic lab=VSS}
N 2040 570 2040 540 {lab=FOLD_B}
C {lab_pin.sym} 2040 540 0 1 {name=l_2040_540 sig_type=std_logic lab=FOLD_B}
N 2040 750 2040 780 {lab=VSS}
C {lab_pin.sym} 2040 780 0 1 {name=l_2040_780 sig_type=std_logic lab=VSS}
N 2040 630 2040 660 {lab=SINK_B_3}
N 2040 660 2040 690 {lab=SINK_B_3}
C {lab_pin.sym} 2040 660 0 1 {name=l_2040_660 sig_type=std_logic lab=SINK_B_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1020 0 0 {name=Msink_b_4_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 1020 1960 1020 {lab=BIAS_N}
C {lab_pin.sym} 1960 1020 0 0 {name=l_1960_1020 sig_type=std_logic lab=BIAS_N}
N 2040 1020 2080 1020 {lab=VSS}
C {lab_pin.sym} 2080 1020 0 1 {name=l_2080_1020 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 900 0 0 {name=Msink_b_4_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2000 900 1960 900 {lab=BIAS_N}
C {lab_pin.sym} 1960 900 0 0 {name=l_1960_900 sig_type=std_logic lab=BIAS_N}
N 2040 900 2080 900 {lab=VSS}
C {lab_pin.sym} 2080 900 0 1 {name=l_2080_900 sig_type=std_logic lab=VSS}
N 2040 870 2040 840 {lab=FOLD_B}
C {lab_pin.sym} 2040 840 0 1 {name=l_2040_840 sig_type=std_logic lab=FOLD_B}
N 2040 1050 2040 1080 {lab=VSS}
C {lab_pin.sym} 2040 1080 0 1 {name=l_2040_1080 sig_type=std_logic lab=VSS}
N 2040 930 2040 960 {lab=SINK_B_4}
N 2040 960 2040 990 {lab=SINK_B_4}
C {lab_pin.sym} 2040 960 0 1 {name=l_2040_960 sig_type=std_logic lab=SINK_B_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 120 0 0 {name=Mgen_sink_diode_1_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2320 120 2280 120 {lab=BIAS_N}
C {lab_pin.sym} 2280 120 0 0 {name=l_2280_120 sig_type=std_logic lab=BIAS_N}
N 2360 120 2400 120 {lab=VSS}
C {lab_pin.sym} 2400 120 0 1 {name=l_2400_120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 0 0 0 {name=Mgen_sink_diode_1_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2320 0 2280 0 {lab=BIAS_N}
C {lab_pin.sym} 2280 0 0 0 {name=l_2280_0 sig_type=std_logic lab=BIAS_N}
N 2360 0 2400 0 {lab=VSS}
C {lab_pin.sym} 2400 0 0 1 {name=l_2400_0 sig_type=std_logic lab=VSS}
N 2360 -30 2360 -60 {lab=BIAS_N}
C {lab_pin.sym} 2360 -60 0 1 {name=l_2360_-60 sig_type=std_logic lab=BIAS_N}
N 2360 150 2360 180 {lab=VSS}
C {lab_pin.sym} 2360 180 0 1 {name=l_2360_180 sig_type=std_logic lab=VSS}
N 2360 30 2360 60 {lab=GEN_SINK_DIODE_1}
N 2360 60 2360 90 {lab=GEN_SINK_DIODE_1}
C {lab_pin.sym} 2360 60 0 1 {name=l_2360_60 sig_type=std_logic lab=GEN_SINK_DIODE_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 420 0 0 {name=Mgen_sink_diode_2_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2320 420 2280 420 {lab=BIAS_N}
C {lab_pin.sym} 2280 420 0 0 {name=l_2280_420 sig_type=std_logic lab=BIAS_N}
N 2360 420 2400 420 {lab=VSS}
C {lab_pin.sym} 2400 420 0 1 {name=l_2400_420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 300 0 0 {name=Mgen_sink_diode_2_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2320 300 2280 300 {lab=BIAS_N}
C {lab_pin.sym} 2280 300 0 0 {name=l_2280_300 sig_type=std_logic lab=BIAS_N}
N 2360 300 2400 300 {lab=VSS}
C {lab_pin.sym} 2400 300 0 1 {name=l_2400_300 sig_type=std_logic lab=VSS}
N 2360 270 2360 240 {lab=BIAS_N}
C {lab_pin.sym} 2360 240 0 1 {name=l_2360_240 sig_type=std_logic lab=BIAS_N}
N 2360 450 2360 480 {lab=VSS}
C {lab_pin.sym} 2360 480 0 1 {name=l_2360_480 sig_type=std_logic lab=VSS}
N 2360 330 2360 360 {lab=GEN_SINK_DIODE_2}
N 2360 360 2360 390 {lab=GEN_SINK_DIODE_2}
C {lab_pin.sym} 2360 360 0 1 {name=l_2360_360 sig_type=std_logic lab=GEN_SINK_DIODE_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 120 0 0 {name=Mgen_sink_1_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 120 2600 120 {lab=BIAS_N}
C {lab_pin.sym} 2600 120 0 0 {name=l_2600_120 sig_type=std_logic lab=BIAS_N}
N 2680 120 2720 120 {lab=VSS}
C {lab_pin.sym} 2720 120 0 1 {name=l_2720_120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 0 0 0 {name=Mgen_sink_1_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 0 2600 0 {lab=BIAS_N}
C {lab_pin.sym} 2600 0 0 0 {name=l_2600_0 sig_type=std_logic lab=BIAS_N}
N 2680 0 2720 0 {lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l_2720_0 sig_type=std_logic lab=VSS}
N 2680 -30 2680 -60 {lab=BIAS_P}
C {lab_pin.sym} 2680 -60 0 1 {name=l_2680_-60 sig_type=std_logic lab=BIAS_P}
N 2680 150 2680 180 {lab=VSS}
C {lab_pin.sym} 2680 180 0 1 {name=l_2680_180 sig_type=std_logic lab=VSS}
N 2680 30 2680 60 {lab=GEN_SINK_1}
N 2680 60 2680 90 {lab=GEN_SINK_1}
C {lab_pin.sym} 2680 60 0 1 {name=l_2680_60 sig_type=std_logic lab=GEN_SINK_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 420 0 0 {name=Mgen_sink_2_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 420 2600 420 {lab=BIAS_N}
C {lab_pin.sym} 2600 420 0 0 {name=l_2600_420 sig_type=std_logic lab=BIAS_N}
N 2680 420 2720 420 {lab=VSS}
C {lab_pin.sym} 2720 420 0 1 {name=l_2720_420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 300 0 0 {name=Mgen_sink_2_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 300 2600 300 {lab=BIAS_N}
C {lab_pin.sym} 2600 300 0 0 {name=l_2600_300 sig_type=std_logic lab=BIAS_N}
N 2680 300 2720 300 {lab=VSS}
C {lab_pin.sym} 2720 300 0 1 {name=l_2720_300 sig_type=std_logic lab=VSS}
N 2680 270 2680 240 {lab=BIAS_P}
C {lab_pin.sym} 2680 240 0 1 {name=l_2680_240 sig_type=std_logic lab=BIAS_P}
N 2680 450 2680 480 {lab=VSS}
C {lab_pin.sym} 2680 480 0 1 {name=l_2680_480 sig_type=std_logic lab=VSS}
N 2680 330 2680 360 {lab=GEN_SINK_2}
N 2680 360 2680 390 {lab=GEN_SINK_2}
C {lab_pin.sym} 2680 360 0 1 {name=l_2680_360 sig_type=std_logic lab=GEN_SINK_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 120 0 0 {name=Mstart_sense_1_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 120 2920 120 {lab=BIAS_N}
C {lab_pin.sym} 2920 120 0 0 {name=l_2920_120 sig_type=std_logic lab=BIAS_N}
N 3000 120 3040 120 {lab=VSS}
C {lab_pin.sym} 3040 120 0 1 {name=l_3040_120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 0 0 0 {name=Mstart_sense_1_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 0 2920 0 {lab=BIAS_N}
C {lab_pin.sym} 2920 0 0 0 {name=l_2920_0 sig_type=std_logic lab=BIAS_N}
N 3000 0 3040 0 {lab=VSS}
C {lab_pin.sym} 3040 0 0 1 {name=l_3040_0 sig_type=std_logic lab=VSS}
N 3000 -30 3000 -60 {lab=START}
C {lab_pin.sym} 3000 -60 0 1 {name=l_3000_-60 sig_type=std_logic lab=START}
N 3000 150 3000 180 {lab=VSS}
C {lab_pin.sym} 3000 180 0 1 {name=l_3000_180 sig_type=std_logic lab=VSS}
N 3000 30 3000 60 {lab=START_SENSE_1}
N 3000 60 3000 90 {lab=START_SENSE_1}
C {lab_pin.sym} 3000 60 0 1 {name=l_3000_60 sig_type=std_logic lab=START_SENSE_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 420 0 0 {name=Mstart_sense_2_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 420 2920 420 {lab=BIAS_N}
C {lab_pin.sym} 2920 420 0 0 {name=l_2920_420 sig_type=std_logic lab=BIAS_N}
N 3000 420 3040 420 {lab=VSS}
C {lab_pin.sym} 3040 420 0 1 {name=l_3040_420 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 300 0 0 {name=Mstart_sense_2_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 300 2920 300 {lab=BIAS_N}
C {lab_pin.sym} 2920 300 0 0 {name=l_2920_300 sig_type=std_logic lab=BIAS_N}
N 3000 300 3040 300 {lab=VSS}
C {lab_pin.sym} 3040 300 0 1 {name=l_3040_300 sig_type=std_logic lab=VSS}
N 3000 270 3000 240 {lab=START}
C {lab_pin.sym} 3000 240 0 1 {name=l_3000_240 sig_type=std_logic lab=START}
N 3000 450 3000 480 {lab=VSS}
C {lab_pin.sym} 3000 480 0 1 {name=l_3000_480 sig_type=std_logic lab=VSS}
N 3000 330 3000 360 {lab=START_SENSE_2}
N 3000 360 3000 390 {lab=START_SENSE_2}
C {lab_pin.sym} 3000 360 0 1 {name=l_3000_360 sig_type=std_logic lab=START_SENSE_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 720 0 0 {name=Mstart_sense_3_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 720 2920 720 {lab=BIAS_N}
C {lab_pin.sym} 2920 720 0 0 {name=l_2920_720 sig_type=std_logic lab=BIAS_N}
N 3000 720 3040 720 {lab=VSS}
C {lab_pin.sym} 3040 720 0 1 {name=l_3040_720 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 600 0 0 {name=Mstart_sense_3_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 600 2920 600 {lab=BIAS_N}
C {lab_pin.sym} 2920 600 0 0 {name=l_2920_600 sig_type=std_logic lab=BIAS_N}
N 3000 600 3040 600 {lab=VSS}
C {lab_pin.sym} 3040 600 0 1 {name=l_3040_600 sig_type=std_logic lab=VSS}
N 3000 570 3000 540 {lab=START}
C {lab_pin.sym} 3000 540 0 1 {name=l_3000_540 sig_type=std_logic lab=START}
N 3000 750 3000 780 {lab=VSS}
C {lab_pin.sym} 3000 780 0 1 {name=l_3000_780 sig_type=std_logic lab=VSS}
N 3000 630 3000 660 {lab=START_SENSE_3}
N 3000 660 3000 690 {lab=START_SENSE_3}
C {lab_pin.sym} 3000 660 0 1 {name=l_3000_660 sig_type=std_logic lab=START_SENSE_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 1020 0 0 {name=Mstart_sense_4_1
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 1020 2920 1020 {lab=BIAS_N}
C {lab_pin.sym} 2920 1020 0 0 {name=l_2920_1020 sig_type=std_logic lab=BIAS_N}
N 3000 1020 3040 1020 {lab=VSS}
C {lab_pin.sym} 3040 1020 0 1 {name=l_3040_1020 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 900 0 0 {name=Mstart_sense_4_2
l=8u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2960 900 2920 900 {lab=BIAS_N}
C {lab_pin.sym} 2920 900 0 0 {name=l_2920_900 sig_type=std_logic lab=BIAS_N}
N 3000 900 3040 900 {lab=VSS}
C {lab_pin.sym} 3040 900 0 1 {name=l_3040_900 sig_type=std_logic lab=VSS}
N 3000 870 3000 840 {lab=START}
C {lab_pin.sym} 3000 840 0 1 {name=l_3000_840 sig_type=std_logic lab=START}
N 3000 1050 3000 1080 {lab=VSS}
C {lab_pin.sym} 3000 1080 0 1 {name=l_3000_1080 sig_type=std_logic lab=VSS}
N 3000 930 3000 960 {lab=START_SENSE_4}
N 3000 960 3000 990 {lab=START_SENSE_4}
C {lab_pin.sym} 3000 960 0 1 {name=l_3000_960 sig_type=std_logic lab=START_SENSE_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=Mibias_diode_1_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 0 3240 0 {lab=IBIAS}
C {lab_pin.sym} 3240 0 0 0 {name=l_3240_0 sig_type=std_logic lab=IBIAS}
N 3320 0 3360 0 {lab=VDD}
C {lab_pin.sym} 3360 0 0 1 {name=l_3360_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 120 0 0 {name=Mibias_diode_1_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 120 3240 120 {lab=IBIAS}
C {lab_pin.sym} 3240 120 0 0 {name=l_3240_120 sig_type=std_logic lab=IBIAS}
N 3320 120 3360 120 {lab=VDD}
C {lab_pin.sym} 3360 120 0 1 {name=l_3360_120 sig_type=std_logic lab=VDD}
N 3320 -30 3320 -60 {lab=VDD}
C {lab_pin.sym} 3320 -60 0 1 {name=l_3320_-60 sig_type=std_logic lab=VDD}
N 3320 150 3320 180 {lab=IBIAS}
C {lab_pin.sym} 3320 180 0 1 {name=l_3320_180 sig_type=std_logic lab=IBIAS}
N 3320 30 3320 60 {lab=IBIAS_DIODE_1}
N 3320 60 3320 90 {lab=IBIAS_DIODE_1}
C {lab_pin.sym} 3320 60 0 1 {name=l_3320_60 sig_type=std_logic lab=IBIAS_DIODE_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 300 0 0 {name=Mibias_diode_2_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 300 3240 300 {lab=IBIAS}
C {lab_pin.sym} 3240 300 0 0 {name=l_3240_300 sig_type=std_logic lab=IBIAS}
N 3320 300 3360 300 {lab=VDD}
C {lab_pin.sym} 3360 300 0 1 {name=l_3360_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 420 0 0 {name=Mibias_diode_2_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 420 3240 420 {lab=IBIAS}
C {lab_pin.sym} 3240 420 0 0 {name=l_3240_420 sig_type=std_logic lab=IBIAS}
N 3320 420 3360 420 {lab=VDD}
C {lab_pin.sym} 3360 420 0 1 {name=l_3360_420 sig_type=std_logic lab=VDD}
N 3320 270 3320 240 {lab=VDD}
C {lab_pin.sym} 3320 240 0 1 {name=l_3320_240 sig_type=std_logic lab=VDD}
N 3320 450 3320 480 {lab=IBIAS}
C {lab_pin.sym} 3320 480 0 1 {name=l_3320_480 sig_type=std_logic lab=IBIAS}
N 3320 330 3320 360 {lab=IBIAS_DIODE_2}
N 3320 360 3320 390 {lab=IBIAS_DIODE_2}
C {lab_pin.sym} 3320 360 0 1 {name=l_3320_360 sig_type=std_logic lab=IBIAS_DIODE_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 600 0 0 {name=Mibias_diode_3_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 600 3240 600 {lab=IBIAS}
C {lab_pin.sym} 3240 600 0 0 {name=l_3240_600 sig_type=std_logic lab=IBIAS}
N 3320 600 3360 600 {lab=VDD}
C {lab_pin.sym} 3360 600 0 1 {name=l_3360_600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 720 0 0 {name=Mibias_diode_3_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 720 3240 720 {lab=IBIAS}
C {lab_pin.sym} 3240 720 0 0 {name=l_3240_720 sig_type=std_logic lab=IBIAS}
N 3320 720 3360 720 {lab=VDD}
C {lab_pin.sym} 3360 720 0 1 {name=l_3360_720 sig_type=std_logic lab=VDD}
N 3320 570 3320 540 {lab=VDD}
C {lab_pin.sym} 3320 540 0 1 {name=l_3320_540 sig_type=std_logic lab=VDD}
N 3320 750 3320 780 {lab=IBIAS}
C {lab_pin.sym} 3320 780 0 1 {name=l_3320_780 sig_type=std_logic lab=IBIAS}
N 3320 630 3320 660 {lab=IBIAS_DIODE_3}
N 3320 660 3320 690 {lab=IBIAS_DIODE_3}
C {lab_pin.sym} 3320 660 0 1 {name=l_3320_660 sig_type=std_logic lab=IBIAS_DIODE_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 900 0 0 {name=Mibias_diode_4_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 900 3240 900 {lab=IBIAS}
C {lab_pin.sym} 3240 900 0 0 {name=l_3240_900 sig_type=std_logic lab=IBIAS}
N 3320 900 3360 900 {lab=VDD}
C {lab_pin.sym} 3360 900 0 1 {name=l_3360_900 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1020 0 0 {name=Mibias_diode_4_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3280 1020 3240 1020 {lab=IBIAS}
C {lab_pin.sym} 3240 1020 0 0 {name=l_3240_1020 sig_type=std_logic lab=IBIAS}
N 3320 1020 3360 1020 {lab=VDD}
C {lab_pin.sym} 3360 1020 0 1 {name=l_3360_1020 sig_type=std_logic lab=VDD}
N 3320 870 3320 840 {lab=VDD}
C {lab_pin.sym} 3320 840 0 1 {name=l_3320_840 sig_type=std_logic lab=VDD}
N 3320 1050 3320 1080 {lab=IBIAS}
C {lab_pin.sym} 3320 1080 0 1 {name=l_3320_1080 sig_type=std_logic lab=IBIAS}
N 3320 930 3320 960 {lab=IBIAS_DIODE_4}
N 3320 960 3320 990 {lab=IBIAS_DIODE_4}
C {lab_pin.sym} 3320 960 0 1 {name=l_3320_960 sig_type=std_logic lab=IBIAS_DIODE_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 0 0 0 {name=Mibias_ncasc_1_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3600 0 3560 0 {lab=IBIAS}
C {lab_pin.sym} 3560 0 0 0 {name=l_3560_0 sig_type=std_logic lab=IBIAS}
N 3640 0 3680 0 {lab=VDD}
C {lab_pin.sym} 3680 0 0 1 {name=l_3680_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 120 0 0 {name=Mibias_ncasc_1_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3600 120 3560 120 {lab=IBIAS}
C {lab_pin.sym} 3560 120 0 0 {name=l_3560_120 sig_type=std_logic lab=IBIAS}
N 3640 120 3680 120 {lab=VDD}
C {lab_pin.sym} 3680 120 0 1 {name=l_3680_120 sig_type=std_logic lab=VDD}
N 3640 -30 3640 -60 {lab=VDD}
C {lab_pin.sym} 3640 -60 0 1 {name=l_3640_-60 sig_type=std_logic lab=VDD}
N 3640 150 3640 180 {lab=CASC_N}
C {lab_pin.sym} 3640 180 0 1 {name=l_3640_180 sig_type=std_logic lab=CASC_N}
N 3640 30 3640 60 {lab=IBIAS_NCASC_1}
N 3640 60 3640 90 {lab=IBIAS_NCASC_1}
C {lab_pin.sym} 3640 60 0 1 {name=l_3640_60 sig_type=std_logic lab=IBIAS_NCASC_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 300 0 0 {name=Mibias_ncasc_2_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3600 300 3560 300 {lab=IBIAS}
C {lab_pin.sym} 3560 300 0 0 {name=l_3560_300 sig_type=std_logic lab=IBIAS}
N 3640 300 3680 300 {lab=VDD}
C {lab_pin.sym} 3680 300 0 1 {name=l_3680_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 420 0 0 {name=Mibias_ncasc_2_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3600 420 3560 420 {lab=IBIAS}
C {lab_pin.sym} 3560 420 0 0 {name=l_3560_420 sig_type=std_logic lab=IBIAS}
N 3640 420 3680 420 {lab=VDD}
C {lab_pin.sym} 3680 420 0 1 {name=l_3680_420 sig_type=std_logic lab=VDD}
N 3640 270 3640 240 {lab=VDD}
C {lab_pin.sym} 3640 240 0 1 {name=l_3640_240 sig_type=std_logic lab=VDD}
N 3640 450 3640 480 {lab=CASC_N}
C {lab_pin.sym} 3640 480 0 1 {name=l_3640_480 sig_type=std_logic lab=CASC_N}
N 3640 330 3640 360 {lab=IBIAS_NCASC_2}
N 3640 360 3640 390 {lab=IBIAS_NCASC_2}
C {lab_pin.sym} 3640 360 0 1 {name=l_3640_360 sig_type=std_logic lab=IBIAS_NCASC_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 0 0 0 {name=Mstart_pullup_1_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3920 0 3880 0 {lab=IBIAS}
C {lab_pin.sym} 3880 0 0 0 {name=l_3880_0 sig_type=std_logic lab=IBIAS}
N 3960 0 4000 0 {lab=VDD}
C {lab_pin.sym} 4000 0 0 1 {name=l_4000_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3940 120 0 0 {name=Mstart_pullup_1_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3920 120 3880 120 {lab=IBIAS}
C {lab_pin.sym} 3880 120 0 0 {name=l_3880_120 sig_type=std_logic lab=IBIAS}
N 3960 120 4000 120 {lab=VDD}
C {lab_pin.sym} 4000 120 0 1 {name=l_4000_120 sig_type=std_logic lab=VDD}
N 3960 -30 3960 -60 {lab=VDD}
C {lab_pin.sym} 3960 -60 0 1 {name=l_3960_-60 sig_type=std_logic lab=VDD}
N 3960 150 3960 180 {lab=START}
C {lab_pin.sym} 3960 180 0 1 {name=l_3960_180 sig_type=std_logic lab=START}
N 3960 30 3960 60 {lab=START_PULLUP_1}
N 3960 60 3960 90 {lab=START_PULLUP_1}
C {lab_pin.sym} 3960 60 0 1 {name=l_3960_60 sig_type=std_logic lab=START_PULLUP_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 120 0 0 {name=Mbias_ncasc_1_1
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4240 120 4200 120 {lab=CASC_N}
C {lab_pin.sym} 4200 120 0 0 {name=l_4200_120 sig_type=std_logic lab=CASC_N}
N 4280 120 4320 120 {lab=VSS}
C {lab_pin.sym} 4320 120 0 1 {name=l_4320_120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 0 0 0 {name=Mbias_ncasc_1_2
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4240 0 4200 0 {lab=CASC_N}
C {lab_pin.sym} 4200 0 0 0 {name=l_4200_0 sig_type=std_logic lab=CASC_N}
N 4280 0 4320 0 {lab=VSS}
C {lab_pin.sym} 4320 0 0 1 {name=l_4320_0 sig_type=std_logic lab=VSS}
N 4280 -30 4280 -60 {lab=CASC_N}
C {lab_pin.sym} 4280 -60 0 1 {name=l_4280_-60 sig_type=std_logic lab=CASC_N}
N 4280 150 4280 180 {lab=VSS}
C {lab_pin.sym} 4280 180 0 1 {name=l_4280_180 sig_type=std_logic lab=VSS}
N 4280 30 4280 60 {lab=BIAS_NCASC_1}
N 4280 60 4280 90 {lab=BIAS_NCASC_1}
C {lab_pin.sym} 4280 60 0 1 {name=l_4280_60 sig_type=std_logic lab=BIAS_NCASC_1}
