v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by draw_trim_dac.py.} -400 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=TRIM5}
C {ipin.sym} -400 400 0 0 {name=p11 lab=RAMP}
C {ipin.sym} -400 440 0 0 {name=p12 lab=RAMP_B}
C {opin.sym} -400 480 0 0 {name=p13 lab=IRP}
C {iopin.sym} -400 520 0 0 {name=p14 lab=IBIAS_PHASES}
C {iopin.sym} -400 560 0 0 {name=p15 lab=IBIAS_OTA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mdiode[15:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=IBIAS}
C {lab_pin.sym} -60 0 0 0 {name=l_-60_0 sig_type=std_logic lab=IBIAS}
N 20 -30 20 -60 {lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l_20_-60 sig_type=std_logic lab=VDD}
N 20 30 20 60 {lab=IBIAS}
C {lab_pin.sym} 20 60 0 1 {name=l_20_60 sig_type=std_logic lab=IBIAS}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=Mbase[95:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 0 180 0 {lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l_180_0 sig_type=std_logic lab=IBIAS}
N 260 -30 260 -60 {lab=VDD}
C {lab_pin.sym} 260 -60 0 1 {name=l_260_-60 sig_type=std_logic lab=VDD}
N 260 30 260 60 {lab=SUM}
C {lab_pin.sym} 260 60 0 1 {name=l_260_60 sig_type=std_logic lab=SUM}
N 260 0 300 0 {lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l_300_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mbit0
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 0 420 0 {lab=IBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l_420_0 sig_type=std_logic lab=IBIAS}
N 500 -30 500 -60 {lab=VDD}
C {lab_pin.sym} 500 -60 0 1 {name=l_500_-60 sig_type=std_logic lab=VDD}
N 500 30 500 60 {lab=BIT0}
C {lab_pin.sym} 500 60 0 1 {name=l_500_60 sig_type=std_logic lab=BIT0}
N 500 0 540 0 {lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l_540_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=Mbit1[1:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 0 660 0 {lab=IBIAS}
C {lab_pin.sym} 660 0 0 0 {name=l_660_0 sig_type=std_logic lab=IBIAS}
N 740 -30 740 -60 {lab=VDD}
C {lab_pin.sym} 740 -60 0 1 {name=l_740_-60 sig_type=std_logic lab=VDD}
N 740 30 740 60 {lab=BIT1}
C {lab_pin.sym} 740 60 0 1 {name=l_740_60 sig_type=std_logic lab=BIT1}
N 740 0 780 0 {lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l_780_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=Mbit2[3:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 0 900 0 {lab=IBIAS}
C {lab_pin.sym} 900 0 0 0 {name=l_900_0 sig_type=std_logic lab=IBIAS}
N 980 -30 980 -60 {lab=VDD}
C {lab_pin.sym} 980 -60 0 1 {name=l_980_-60 sig_type=std_logic lab=VDD}
N 980 30 980 60 {lab=BIT2}
C {lab_pin.sym} 980 60 0 1 {name=l_980_60 sig_type=std_logic lab=BIT2}
N 980 0 1020 0 {lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l_1020_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mbit3[7:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {lab=IBIAS}
C {lab_pin.sym} 1140 0 0 0 {name=l_1140_0 sig_type=std_logic lab=IBIAS}
N 1220 -30 1220 -60 {lab=VDD}
C {lab_pin.sym} 1220 -60 0 1 {name=l_1220_-60 sig_type=std_logic lab=VDD}
N 1220 30 1220 60 {lab=BIT3}
C {lab_pin.sym} 1220 60 0 1 {name=l_1220_60 sig_type=std_logic lab=BIT3}
N 1220 0 1260 0 {lab=VDD}
C {lab_pin.sym} 1260 0 0 1 {name=l_1260_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=Mbit4[15:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=IBIAS}
C {lab_pin.sym} 1380 0 0 0 {name=l_1380_0 sig_type=std_logic lab=IBIAS}
N 1460 -30 1460 -60 {lab=VDD}
C {lab_pin.sym} 1460 -60 0 1 {name=l_1460_-60 sig_type=std_logic lab=VDD}
N 1460 30 1460 60 {lab=BIT4}
C {lab_pin.sym} 1460 60 0 1 {name=l_1460_60 sig_type=std_logic lab=BIT4}
N 1460 0 1500 0 {lab=VDD}
C {lab_pin.sym} 1500 0 0 1 {name=l_1500_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Mbit5[31:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1660 0 1620 0 {lab=IBIAS}
C {lab_pin.sym} 1620 0 0 0 {name=l_1620_0 sig_type=std_logic lab=IBIAS}
N 1700 -30 1700 -60 {lab=VDD}
C {lab_pin.sym} 1700 -60 0 1 {name=l_1700_-60 sig_type=std_logic lab=VDD}
N 1700 30 1700 60 {lab=BIT5}
C {lab_pin.sym} 1700 60 0 1 {name=l_1700_60 sig_type=std_logic lab=BIT5}
N 1700 0 1740 0 {lab=VDD}
C {lab_pin.sym} 1740 0 0 1 {name=l_1740_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=Mcopy[7:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1900 0 1860 0 {lab=IBIAS}
C {lab_pin.sym} 1860 0 0 0 {name=l_1860_0 sig_type=std_logic lab=IBIAS}
N 1940 -30 1940 -60 {lab=VDD}
C {lab_pin.sym} 1940 -60 0 1 {name=l_1940_-60 sig_type=std_logic lab=VDD}
N 1940 30 1940 60 {lab=COPY}
C {lab_pin.sym} 1940 60 0 1 {name=l_1940_60 sig_type=std_logic lab=COPY}
N 1940 0 1980 0 {lab=VDD}
C {lab_pin.sym} 1980 0 0 1 {name=l_1980_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=Mbias_top[7:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2140 0 2100 0 {lab=BIAS_TOP}
C {lab_pin.sym} 2100 0 0 0 {name=l_2100_0 sig_type=std_logic lab=BIAS_TOP}
N 2180 -30 2180 -60 {lab=VDD}
C {lab_pin.sym} 2180 -60 0 1 {name=l_2180_-60 sig_type=std_logic lab=VDD}
N 2180 30 2180 60 {lab=BIAS_TOP}
C {lab_pin.sym} 2180 60 0 1 {name=l_2180_60 sig_type=std_logic lab=BIAS_TOP}
N 2180 0 2220 0 {lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l_2220_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mout0
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 300 -60 300 {lab=TRIM_B0}
C {lab_pin.sym} -60 300 0 0 {name=l_-60_300 sig_type=std_logic lab=TRIM_B0}
N 20 270 20 240 {lab=BIT0}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=BIT0}
N 20 330 20 360 {lab=SUM}
C {lab_pin.sym} 20 360 0 1 {name=l_20_360 sig_type=std_logic lab=SUM}
N 20 300 60 300 {lab=VDD}
C {lab_pin.sym} 60 300 0 1 {name=l_60_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=Mdump0
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 500 -60 500 {lab=TRIM0}
C {lab_pin.sym} -60 500 0 0 {name=l_-60_500 sig_type=std_logic lab=TRIM0}
N 20 470 20 440 {lab=BIT0}
C {lab_pin.sym} 20 440 0 1 {name=l_20_440 sig_type=std_logic lab=BIT0}
N 20 530 20 560 {lab=SUM_DUMP}
C {lab_pin.sym} 20 560 0 1 {name=l_20_560 sig_type=std_logic lab=SUM_DUMP}
N 20 500 60 500 {lab=VDD}
C {lab_pin.sym} 60 500 0 1 {name=l_60_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 300 0 0 {name=Mout1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 300 180 300 {lab=TRIM_B1}
C {lab_pin.sym} 180 300 0 0 {name=l_180_300 sig_type=std_logic lab=TRIM_B1}
N 260 270 260 240 {lab=BIT1}
C {lab_pin.sym} 260 240 0 1 {name=l_260_240 sig_type=std_logic lab=BIT1}
N 260 330 260 360 {lab=SUM}
C {lab_pin.sym} 260 360 0 1 {name=l_260_360 sig_type=std_logic lab=SUM}
N 260 300 300 300 {lab=VDD}
C {lab_pin.sym} 300 300 0 1 {name=l_300_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 500 0 0 {name=Mdump1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 500 180 500 {lab=TRIM1}
C {lab_pin.sym} 180 500 0 0 {name=l_180_500 sig_type=std_logic lab=TRIM1}
N 260 470 260 440 {lab=BIT1}
C {lab_pin.sym} 260 440 0 1 {name=l_260_440 sig_type=std_logic lab=BIT1}
N 260 530 260 560 {lab=SUM_DUMP}
C {lab_pin.sym} 260 560 0 1 {name=l_260_560 sig_type=std_logic lab=SUM_DUMP}
N 260 500 300 500 {lab=VDD}
C {lab_pin.sym} 300 500 0 1 {name=l_300_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 300 0 0 {name=Mout2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 300 420 300 {lab=TRIM_B2}
C {lab_pin.sym} 420 300 0 0 {name=l_420_300 sig_type=std_logic lab=TRIM_B2}
N 500 270 500 240 {lab=BIT2}
C {lab_pin.sym} 500 240 0 1 {name=l_500_240 sig_type=std_logic lab=BIT2}
N 500 330 500 360 {lab=SUM}
C {lab_pin.sym} 500 360 0 1 {name=l_500_360 sig_type=std_logic lab=SUM}
N 500 300 540 300 {lab=VDD}
C {lab_pin.sym} 540 300 0 1 {name=l_540_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 500 0 0 {name=Mdump2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 500 420 500 {lab=TRIM2}
C {lab_pin.sym} 420 500 0 0 {name=l_420_500 sig_type=std_logic lab=TRIM2}
N 500 470 500 440 {lab=BIT2}
C {lab_pin.sym} 500 440 0 1 {name=l_500_440 sig_type=std_logic lab=BIT2}
N 500 530 500 560 {lab=SUM_DUMP}
C {lab_pin.sym} 500 560 0 1 {name=l_500_560 sig_type=std_logic lab=SUM_DUMP}
N 500 500 540 500 {lab=VDD}
C {lab_pin.sym} 540 500 0 1 {name=l_540_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=Mout3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 300 660 300 {lab=TRIM_B3}
C {lab_pin.sym} 660 300 0 0 {name=l_660_300 sig_type=std_logic lab=TRIM_B3}
N 740 270 740 240 {lab=BIT3}
C {lab_pin.sym} 740 240 0 1 {name=l_740_240 sig_type=std_logic lab=BIT3}
N 740 330 740 360 {lab=SUM}
C {lab_pin.sym} 740 360 0 1 {name=l_740_360 sig_type=std_logic lab=SUM}
N 740 300 780 300 {lab=VDD}
C {lab_pin.sym} 780 300 0 1 {name=l_780_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 500 0 0 {name=Mdump3
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 500 660 500 {lab=TRIM3}
C {lab_pin.sym} 660 500 0 0 {name=l_660_500 sig_type=std_logic lab=TRIM3}
N 740 470 740 440 {lab=BIT3}
C {lab_pin.sym} 740 440 0 1 {name=l_740_440 sig_type=std_logic lab=BIT3}
N 740 530 740 560 {lab=SUM_DUMP}
C {lab_pin.sym} 740 560 0 1 {name=l_740_560 sig_type=std_logic lab=SUM_DUMP}
N 740 500 780 500 {lab=VDD}
C {lab_pin.sym} 780 500 0 1 {name=l_780_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 300 0 0 {name=Mout4
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 300 900 300 {lab=TRIM_B4}
C {lab_pin.sym} 900 300 0 0 {name=l_900_300 sig_type=std_logic lab=TRIM_B4}
N 980 270 980 240 {lab=BIT4}
C {lab_pin.sym} 980 240 0 1 {name=l_980_240 sig_type=std_logic lab=BIT4}
N 980 330 980 360 {lab=SUM}
C {lab_pin.sym} 980 360 0 1 {name=l_980_360 sig_type=std_logic lab=SUM}
N 980 300 1020 300 {lab=VDD}
C {lab_pin.sym} 1020 300 0 1 {name=l_1020_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 500 0 0 {name=Mdump4
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 500 900 500 {lab=TRIM4}
C {lab_pin.sym} 900 500 0 0 {name=l_900_500 sig_type=std_logic lab=TRIM4}
N 980 470 980 440 {lab=BIT4}
C {lab_pin.sym} 980 440 0 1 {name=l_980_440 sig_type=std_logic lab=BIT4}
N 980 530 980 560 {lab=SUM_DUMP}
C {lab_pin.sym} 980 560 0 1 {name=l_980_560 sig_type=std_logic lab=SUM_DUMP}
N 980 500 1020 500 {lab=VDD}
C {lab_pin.sym} 1020 500 0 1 {name=l_1020_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=Mout5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 300 1140 300 {lab=TRIM_B5}
C {lab_pin.sym} 1140 300 0 0 {name=l_1140_300 sig_type=std_logic lab=TRIM_B5}
N 1220 270 1220 240 {lab=BIT5}
C {lab_pin.sym} 1220 240 0 1 {name=l_1220_240 sig_type=std_logic lab=BIT5}
N 1220 330 1220 360 {lab=SUM}
C {lab_pin.sym} 1220 360 0 1 {name=l_1220_360 sig_type=std_logic lab=SUM}
N 1220 300 1260 300 {lab=VDD}
C {lab_pin.sym} 1260 300 0 1 {name=l_1260_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=Mdump5
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 500 1140 500 {lab=TRIM5}
C {lab_pin.sym} 1140 500 0 0 {name=l_1140_500 sig_type=std_logic lab=TRIM5}
N 1220 470 1220 440 {lab=BIT5}
C {lab_pin.sym} 1220 440 0 1 {name=l_1220_440 sig_type=std_logic lab=BIT5}
N 1220 530 1220 560 {lab=SUM_DUMP}
C {lab_pin.sym} 1220 560 0 1 {name=l_1220_560 sig_type=std_logic lab=SUM_DUMP}
N 1220 500 1260 500 {lab=VDD}
C {lab_pin.sym} 1260 500 0 1 {name=l_1260_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=Mramp_switch[1:0]
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1580 300 1540 300 {lab=GATE_RAMP}
C {lab_pin.sym} 1540 300 0 0 {name=l_1540_300 sig_type=std_logic lab=GATE_RAMP}
N 1620 270 1620 240 {lab=SUM}
C {lab_pin.sym} 1620 240 0 1 {name=l_1620_240 sig_type=std_logic lab=SUM}
N 1620 330 1620 360 {lab=IRP}
C {lab_pin.sym} 1620 360 0 1 {name=l_1620_360 sig_type=std_logic lab=IRP}
N 1620 300 1660 300 {lab=VDD}
C {lab_pin.sym} 1660 300 0 1 {name=l_1660_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 300 0 0 {name=Mdump_switch[1:0]
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 300 1780 300 {lab=GATE_DUMP}
C {lab_pin.sym} 1780 300 0 0 {name=l_1780_300 sig_type=std_logic lab=GATE_DUMP}
N 1860 270 1860 240 {lab=SUM}
C {lab_pin.sym} 1860 240 0 1 {name=l_1860_240 sig_type=std_logic lab=SUM}
N 1860 330 1860 360 {lab=VSS}
C {lab_pin.sym} 1860 360 0 1 {name=l_1860_360 sig_type=std_logic lab=VSS}
N 1860 300 1900 300 {lab=VDD}
C {lab_pin.sym} 1900 300 0 1 {name=l_1900_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 300 0 0 {name=Mdump_cascode
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2060 300 2020 300 {lab=VCG}
C {lab_pin.sym} 2020 300 0 0 {name=l_2020_300 sig_type=std_logic lab=VCG}
N 2100 270 2100 240 {lab=SUM_DUMP}
C {lab_pin.sym} 2100 240 0 1 {name=l_2100_240 sig_type=std_logic lab=SUM_DUMP}
N 2100 330 2100 360 {lab=VSS}
C {lab_pin.sym} 2100 360 0 1 {name=l_2100_360 sig_type=std_logic lab=VSS}
N 2100 300 2140 300 {lab=VDD}
C {lab_pin.sym} 2140 300 0 1 {name=l_2140_300 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=Mbias_cascode
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1580 500 1540 500 {lab=VCG}
C {lab_pin.sym} 1540 500 0 0 {name=l_1540_500 sig_type=std_logic lab=VCG}
N 1620 470 1620 440 {lab=BIAS_TOP}
C {lab_pin.sym} 1620 440 0 1 {name=l_1620_440 sig_type=std_logic lab=BIAS_TOP}
N 1620 530 1620 560 {lab=VCG}
C {lab_pin.sym} 1620 560 0 1 {name=l_1620_560 sig_type=std_logic lab=VCG}
N 1620 500 1660 500 {lab=VDD}
C {lab_pin.sym} 1660 500 0 1 {name=l_1660_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 500 0 0 {name=Mbias_decouple[1:0]
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 500 1780 500 {lab=VCG}
C {lab_pin.sym} 1780 500 0 0 {name=l_1780_500 sig_type=std_logic lab=VCG}
N 1860 470 1860 440 {lab=VDD}
C {lab_pin.sym} 1860 440 0 1 {name=l_1860_440 sig_type=std_logic lab=VDD}
N 1860 530 1860 560 {lab=VDD}
C {lab_pin.sym} 1860 560 0 1 {name=l_1860_560 sig_type=std_logic lab=VDD}
N 1860 500 1900 500 {lab=VDD}
C {lab_pin.sym} 1900 500 0 1 {name=l_1900_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 500 0 0 {name=Mbias_off
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2060 500 2020 500 {lab=EN}
C {lab_pin.sym} 2020 500 0 0 {name=l_2020_500 sig_type=std_logic lab=EN}
N 2100 470 2100 440 {lab=VDD}
C {lab_pin.sym} 2100 440 0 1 {name=l_2100_440 sig_type=std_logic lab=VDD}
N 2100 530 2100 560 {lab=VCG}
C {lab_pin.sym} 2100 560 0 1 {name=l_2100_560 sig_type=std_logic lab=VCG}
N 2100 500 2140 500 {lab=VDD}
C {lab_pin.sym} 2140 500 0 1 {name=l_2140_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 500 0 0 {name=Mbias_sink[7:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2300 500 2260 500 {lab=BIAS_N}
C {lab_pin.sym} 2260 500 0 0 {name=l_2260_500 sig_type=std_logic lab=BIAS_N}
N 2340 470 2340 440 {lab=VCG}
C {lab_pin.sym} 2340 440 0 1 {name=l_2340_440 sig_type=std_logic lab=VCG}
N 2340 530 2340 560 {lab=VSS}
C {lab_pin.sym} 2340 560 0 1 {name=l_2340_560 sig_type=std_logic lab=VSS}
N 2340 500 2380 500 {lab=VSS}
C {lab_pin.sym} 2380 500 0 1 {name=l_2380_500 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=Mcopy_diode[1:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 800 -60 800 {lab=BIAS_N}
C {lab_pin.sym} -60 800 0 0 {name=l_-60_800 sig_type=std_logic lab=BIAS_N}
N 20 770 20 740 {lab=BIAS_N}
C {lab_pin.sym} 20 740 0 1 {name=l_20_740 sig_type=std_logic lab=BIAS_N}
N 20 830 20 860 {lab=VSS}
C {lab_pin.sym} 20 860 0 1 {name=l_20_860 sig_type=std_logic lab=VSS}
N 20 800 60 800 {lab=VSS}
C {lab_pin.sym} 60 800 0 1 {name=l_60_800 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=Mcopy_phases[1:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 800 180 800 {lab=BIAS_N}
C {lab_pin.sym} 180 800 0 0 {name=l_180_800 sig_type=std_logic lab=BIAS_N}
N 260 770 260 740 {lab=IBIAS_PHASES}
C {lab_pin.sym} 260 740 0 1 {name=l_260_740 sig_type=std_logic lab=IBIAS_PHASES}
N 260 830 260 860 {lab=VSS}
C {lab_pin.sym} 260 860 0 1 {name=l_260_860 sig_type=std_logic lab=VSS}
N 260 800 300 800 {lab=VSS}
C {lab_pin.sym} 300 800 0 1 {name=l_300_800 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=Mcopy_ota[3:0]
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 800 420 800 {lab=BIAS_N}
C {lab_pin.sym} 420 800 0 0 {name=l_420_800 sig_type=std_logic lab=BIAS_N}
N 500 770 500 740 {lab=IBIAS_OTA}
C {lab_pin.sym} 500 740 0 1 {name=l_500_740 sig_type=std_logic lab=IBIAS_OTA}
N 500 830 500 860 {lab=VSS}
C {lab_pin.sym} 500 860 0 1 {name=l_500_860 sig_type=std_logic lab=VSS}
N 500 800 540 800 {lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l_540_800 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=Mcopy_enable
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 800 660 800 {lab=EN}
C {lab_pin.sym} 660 800 0 0 {name=l_660_800 sig_type=std_logic lab=EN}
N 740 770 740 740 {lab=COPY}
C {lab_pin.sym} 740 740 0 1 {name=l_740_740 sig_type=std_logic lab=COPY}
N 740 830 740 860 {lab=BIAS_N}
C {lab_pin.sym} 740 860 0 1 {name=l_740_860 sig_type=std_logic lab=BIAS_N}
N 740 800 780 800 {lab=VSS}
C {lab_pin.sym} 780 800 0 1 {name=l_780_800 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=Mcopy_off
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 800 900 800 {lab=EN_B}
C {lab_pin.sym} 900 800 0 0 {name=l_900_800 sig_type=std_logic lab=EN_B}
N 980 770 980 740 {lab=BIAS_N}
C {lab_pin.sym} 980 740 0 1 {name=l_980_740 sig_type=std_logic lab=BIAS_N}
N 980 830 980 860 {lab=VSS}
C {lab_pin.sym} 980 860 0 1 {name=l_980_860 sig_type=std_logic lab=VSS}
N 980 800 1020 800 {lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l_1020_800 sig_type=std_logic lab=VSS}
C {hv_nand2.sym} 1700 1100 0 0 {name=Xdrive_ramp}
N 1600 1040 1560 1040 {lab=VDD}
C {lab_pin.sym} 1560 1040 0 0 {name=l_1560_1040 sig_type=std_logic lab=VDD}
N 1600 1070 1560 1070 {lab=VSS}
C {lab_pin.sym} 1560 1070 0 0 {name=l_1560_1070 sig_type=std_logic lab=VSS}
N 1600 1100 1560 1100 {lab=RAMP_B}
C {lab_pin.sym} 1560 1100 0 0 {name=l_1560_1100 sig_type=std_logic lab=RAMP_B}
N 1600 1130 1560 1130 {lab=DRIVE_DUMP}
C {lab_pin.sym} 1560 1130 0 0 {name=l_1560_1130 sig_type=std_logic lab=DRIVE_DUMP}
N 1800 1100 1840 1100 {lab=DRIVE_RAMP}
C {lab_pin.sym} 1840 1100 0 1 {name=l_1840_1100 sig_type=std_logic lab=DRIVE_RAMP}
C {hv_nand2.sym} 1700 1400 0 0 {name=Xdrive_dump}
N 1600 1340 1560 1340 {lab=VDD}
C {lab_pin.sym} 1560 1340 0 0 {name=l_1560_1340 sig_type=std_logic lab=VDD}
N 1600 1370 1560 1370 {lab=VSS}
C {lab_pin.sym} 1560 1370 0 0 {name=l_1560_1370 sig_type=std_logic lab=VSS}
N 1600 1400 1560 1400 {lab=RAMP}
C {lab_pin.sym} 1560 1400 0 0 {name=l_1560_1400 sig_type=std_logic lab=RAMP}
N 1600 1430 1560 1430 {lab=DRIVE_RAMP}
C {lab_pin.sym} 1560 1430 0 0 {name=l_1560_1430 sig_type=std_logic lab=DRIVE_RAMP}
N 1800 1400 1840 1400 {lab=DRIVE_DUMP}
C {lab_pin.sym} 1840 1400 0 1 {name=l_1840_1400 sig_type=std_logic lab=DRIVE_DUMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1050 0 0 {name=Mgate_ramp_up
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2080 1050 2040 1050 {lab=DRIVE_RAMP}
C {lab_pin.sym} 2040 1050 0 0 {name=l_2040_1050 sig_type=std_logic lab=DRIVE_RAMP}
N 2120 1020 2120 990 {lab=VDD}
C {lab_pin.sym} 2120 990 0 1 {name=l_2120_990 sig_type=std_logic lab=VDD}
N 2120 1080 2120 1110 {lab=GATE_RAMP}
C {lab_pin.sym} 2120 1110 0 1 {name=l_2120_1110 sig_type=std_logic lab=GATE_RAMP}
N 2120 1050 2160 1050 {lab=VDD}
C {lab_pin.sym} 2160 1050 0 1 {name=l_2160_1050 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1250 0 0 {name=Mgate_ramp_down
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2080 1250 2040 1250 {lab=DRIVE_RAMP}
C {lab_pin.sym} 2040 1250 0 0 {name=l_2040_1250 sig_type=std_logic lab=DRIVE_RAMP}
N 2120 1220 2120 1190 {lab=GATE_RAMP}
C {lab_pin.sym} 2120 1190 0 1 {name=l_2120_1190 sig_type=std_logic lab=GATE_RAMP}
N 2120 1280 2120 1310 {lab=VCG}
C {lab_pin.sym} 2120 1310 0 1 {name=l_2120_1310 sig_type=std_logic lab=VCG}
N 2120 1250 2160 1250 {lab=VSS}
C {lab_pin.sym} 2160 1250 0 1 {name=l_2160_1250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1050 0 0 {name=Mgate_dump_up
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2380 1050 2340 1050 {lab=DRIVE_DUMP}
C {lab_pin.sym} 2340 1050 0 0 {name=l_2340_1050 sig_type=std_logic lab=DRIVE_DUMP}
N 2420 1020 2420 990 {lab=VDD}
C {lab_pin.sym} 2420 990 0 1 {name=l_2420_990 sig_type=std_logic lab=VDD}
N 2420 1080 2420 1110 {lab=GATE_DUMP}
C {lab_pin.sym} 2420 1110 0 1 {name=l_2420_1110 sig_type=std_logic lab=GATE_DUMP}
N 2420 1050 2460 1050 {lab=VDD}
C {lab_pin.sym} 2460 1050 0 1 {name=l_2460_1050 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1250 0 0 {name=Mgate_dump_down
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2380 1250 2340 1250 {lab=DRIVE_DUMP}
C {lab_pin.sym} 2340 1250 0 0 {name=l_2340_1250 sig_type=std_logic lab=DRIVE_DUMP}
N 2420 1220 2420 1190 {lab=GATE_DUMP}
C {lab_pin.sym} 2420 1190 0 1 {name=l_2420_1190 sig_type=std_logic lab=GATE_DUMP}
N 2420 1280 2420 1310 {lab=VCG}
C {lab_pin.sym} 2420 1310 0 1 {name=l_2420_1310 sig_type=std_logic lab=VCG}
N 2420 1250 2460 1250 {lab=VSS}
C {lab_pin.sym} 2460 1250 0 1 {name=l_2460_1250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1050 0 0 {name=Mgate_ramp_off
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2680 1050 2640 1050 {lab=EN}
C {lab_pin.sym} 2640 1050 0 0 {name=l_2640_1050 sig_type=std_logic lab=EN}
N 2720 1020 2720 990 {lab=VDD}
C {lab_pin.sym} 2720 990 0 1 {name=l_2720_990 sig_type=std_logic lab=VDD}
N 2720 1080 2720 1110 {lab=GATE_RAMP}
C {lab_pin.sym} 2720 1110 0 1 {name=l_2720_1110 sig_type=std_logic lab=GATE_RAMP}
N 2720 1050 2760 1050 {lab=VDD}
C {lab_pin.sym} 2760 1050 0 1 {name=l_2760_1050 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2950 1050 0 0 {name=Mgate_dump_off
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2930 1050 2890 1050 {lab=EN}
C {lab_pin.sym} 2890 1050 0 0 {name=l_2890_1050 sig_type=std_logic lab=EN}
N 2970 1020 2970 990 {lab=VDD}
C {lab_pin.sym} 2970 990 0 1 {name=l_2970_990 sig_type=std_logic lab=VDD}
N 2970 1080 2970 1110 {lab=GATE_DUMP}
C {lab_pin.sym} 2970 1110 0 1 {name=l_2970_1110 sig_type=std_logic lab=GATE_DUMP}
N 2970 1050 3010 1050 {lab=VDD}
C {lab_pin.sym} 3010 1050 0 1 {name=l_3010_1050 sig_type=std_logic lab=VDD}
C {hv_inverter.sym} 0 1700 0 0 {name=Xtrim_inverter0}
N -120 1670 -160 1670 {lab=VDD}
C {lab_pin.sym} -160 1670 0 0 {name=l_-160_1670 sig_type=std_logic lab=VDD}
N -120 1700 -160 1700 {lab=VSS}
C {lab_pin.sym} -160 1700 0 0 {name=l_-160_1700 sig_type=std_logic lab=VSS}
N -120 1730 -160 1730 {lab=TRIM0}
C {lab_pin.sym} -160 1730 0 0 {name=l_-160_1730 sig_type=std_logic lab=TRIM0}
N 120 1700 160 1700 {lab=TRIM_B0}
C {lab_pin.sym} 160 1700 0 1 {name=l_160_1700 sig_type=std_logic lab=TRIM_B0}
C {hv_inverter.sym} 400 1700 0 0 {name=Xtrim_inverter1}
N 280 1670 240 1670 {lab=VDD}
C {lab_pin.sym} 240 1670 0 0 {name=l_240_1670 sig_type=std_logic lab=VDD}
N 280 1700 240 1700 {lab=VSS}
C {lab_pin.sym} 240 1700 0 0 {name=l_240_1700 sig_type=std_logic lab=VSS}
N 280 1730 240 1730 {lab=TRIM1}
C {lab_pin.sym} 240 1730 0 0 {name=l_240_1730 sig_type=std_logic lab=TRIM1}
N 520 1700 560 1700 {lab=TRIM_B1}
C {lab_pin.sym} 560 1700 0 1 {name=l_560_1700 sig_type=std_logic lab=TRIM_B1}
C {hv_inverter.sym} 800 1700 0 0 {name=Xtrim_inverter2}
N 680 1670 640 1670 {lab=VDD}
C {lab_pin.sym} 640 1670 0 0 {name=l_640_1670 sig_type=std_logic lab=VDD}
N 680 1700 640 1700 {lab=VSS}
C {lab_pin.sym} 640 1700 0 0 {name=l_640_1700 sig_type=std_logic lab=VSS}
N 680 1730 640 1730 {lab=TRIM2}
C {lab_pin.sym} 640 1730 0 0 {name=l_640_1730 sig_type=std_logic lab=TRIM2}
N 920 1700 960 1700 {lab=TRIM_B2}
C {lab_pin.sym} 960 1700 0 1 {name=l_960_1700 sig_type=std_logic lab=TRIM_B2}
C {hv_inverter.sym} 1200 1700 0 0 {name=Xtrim_inverter3}
N 1080 1670 1040 1670 {lab=VDD}
C {lab_pin.sym} 1040 1670 0 0 {name=l_1040_1670 sig_type=std_logic lab=VDD}
N 1080 1700 1040 1700 {lab=VSS}
C {lab_pin.sym} 1040 1700 0 0 {name=l_1040_1700 sig_type=std_logic lab=VSS}
N 1080 1730 1040 1730 {lab=TRIM3}
C {lab_pin.sym} 1040 1730 0 0 {name=l_1040_1730 sig_type=std_logic lab=TRIM3}
N 1320 1700 1360 1700 {lab=TRIM_B3}
C {lab_pin.sym} 1360 1700 0 1 {name=l_1360_1700 sig_type=std_logic lab=TRIM_B3}
C {hv_inverter.sym} 1600 1700 0 0 {name=Xtrim_inverter4}
N 1480 1670 1440 1670 {lab=VDD}
C {lab_pin.sym} 1440 1670 0 0 {name=l_1440_1670 sig_type=std_logic lab=VDD}
N 1480 1700 1440 1700 {lab=VSS}
C {lab_pin.sym} 1440 1700 0 0 {name=l_1440_1700 sig_type=std_logic lab=VSS}
N 1480 1730 1440 1730 {lab=TRIM4}
C {lab_pin.sym} 1440 1730 0 0 {name=l_1440_1730 sig_type=std_logic lab=TRIM4}
N 1720 1700 1760 1700 {lab=TRIM_B4}
C {lab_pin.sym} 1760 1700 0 1 {name=l_1760_1700 sig_type=std_logic lab=TRIM_B4}
C {hv_inverter.sym} 2000 1700 0 0 {name=Xtrim_inverter5}
N 1880 1670 1840 1670 {lab=VDD}
C {lab_pin.sym} 1840 1670 0 0 {name=l_1840_1670 sig_type=std_logic lab=VDD}
N 1880 1700 1840 1700 {lab=VSS}
C {lab_pin.sym} 1840 1700 0 0 {name=l_1840_1700 sig_type=std_logic lab=VSS}
N 1880 1730 1840 1730 {lab=TRIM5}
C {lab_pin.sym} 1840 1730 0 0 {name=l_1840_1730 sig_type=std_logic lab=TRIM5}
N 2120 1700 2160 1700 {lab=TRIM_B5}
C {lab_pin.sym} 2160 1700 0 1 {name=l_2160_1700 sig_type=std_logic lab=TRIM_B5}
C {hv_inverter.sym} 2400 1700 0 0 {name=Xenable_inverter}
N 2280 1670 2240 1670 {lab=VDD}
C {lab_pin.sym} 2240 1670 0 0 {name=l_2240_1670 sig_type=std_logic lab=VDD}
N 2280 1700 2240 1700 {lab=VSS}
C {lab_pin.sym} 2240 1700 0 0 {name=l_2240_1700 sig_type=std_logic lab=VSS}
N 2280 1730 2240 1730 {lab=EN}
C {lab_pin.sym} 2240 1730 0 0 {name=l_2240_1730 sig_type=std_logic lab=EN}
N 2520 1700 2560 1700 {lab=EN_B}
C {lab_pin.sym} 2560 1700 0 1 {name=l_2560_1700 sig_type=std_logic lab=EN_B}
