v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VCMP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=IBIAS}
C {opin.sym} -400 200 0 0 {name=p6 lab=VD50}
C {opin.sym} -400 240 0 0 {name=p7 lab=RAMP}
C {opin.sym} -400 280 0 0 {name=p8 lab=RAMP_B}
C {opin.sym} -400 320 0 0 {name=p9 lab=XFER}
C {opin.sym} -400 360 0 0 {name=p10 lab=XFER_B}
C {opin.sym} -400 400 0 0 {name=p11 lab=RST}
C {opin.sym} -400 440 0 0 {name=p12 lab=WATCHDOG}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mbias_diode_1_1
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
N 20 30 20 60 {lab=BIAS_1}
C {lab_pin.sym} 20 60 0 1 {name=l_20_60 sig_type=std_logic lab=BIAS_1}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=Mbias_diode_1_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 180 -60 180 {lab=IBIAS}
C {lab_pin.sym} -60 180 0 0 {name=l_-60_180 sig_type=std_logic lab=IBIAS}
N 20 150 20 120 {lab=BIAS_1}
C {lab_pin.sym} 20 120 0 1 {name=l_20_120 sig_type=std_logic lab=BIAS_1}
N 20 210 20 240 {lab=IBIAS}
C {lab_pin.sym} 20 240 0 1 {name=l_20_240 sig_type=std_logic lab=IBIAS}
N 20 180 60 180 {lab=VDD}
C {lab_pin.sym} 60 180 0 1 {name=l_60_180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=Mbias_diode_2_1
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 360 -60 360 {lab=IBIAS}
C {lab_pin.sym} -60 360 0 0 {name=l_-60_360 sig_type=std_logic lab=IBIAS}
N 20 330 20 300 {lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l_20_300 sig_type=std_logic lab=VDD}
N 20 390 20 420 {lab=BIAS_2}
C {lab_pin.sym} 20 420 0 1 {name=l_20_420 sig_type=std_logic lab=BIAS_2}
N 20 360 60 360 {lab=VDD}
C {lab_pin.sym} 60 360 0 1 {name=l_60_360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=Mbias_diode_2_2
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 540 -60 540 {lab=IBIAS}
C {lab_pin.sym} -60 540 0 0 {name=l_-60_540 sig_type=std_logic lab=IBIAS}
N 20 510 20 480 {lab=BIAS_2}
C {lab_pin.sym} 20 480 0 1 {name=l_20_480 sig_type=std_logic lab=BIAS_2}
N 20 570 20 600 {lab=IBIAS}
C {lab_pin.sym} 20 600 0 1 {name=l_20_600 sig_type=std_logic lab=IBIAS}
N 20 540 60 540 {lab=VDD}
C {lab_pin.sym} 60 540 0 1 {name=l_60_540 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=Mbias_decouple_1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 720 -60 720 {lab=IBIAS}
C {lab_pin.sym} -60 720 0 0 {name=l_-60_720 sig_type=std_logic lab=IBIAS}
N 20 690 20 660 {lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l_20_660 sig_type=std_logic lab=VDD}
N 20 750 20 780 {lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l_20_780 sig_type=std_logic lab=VDD}
N 20 720 60 720 {lab=VDD}
C {lab_pin.sym} 60 720 0 1 {name=l_60_720 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=Mbias_decouple_2
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 900 -60 900 {lab=IBIAS}
C {lab_pin.sym} -60 900 0 0 {name=l_-60_900 sig_type=std_logic lab=IBIAS}
N 20 870 20 840 {lab=VDD}
C {lab_pin.sym} 20 840 0 1 {name=l_20_840 sig_type=std_logic lab=VDD}
N 20 930 20 960 {lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l_20_960 sig_type=std_logic lab=VDD}
N 20 900 60 900 {lab=VDD}
C {lab_pin.sym} 60 900 0 1 {name=l_60_900 sig_type=std_logic lab=VDD}
C {hv_inverter.sym} 700 70 0 0 {name=Xclock_1}
N 580 40 540 40 {lab=VDD}
C {lab_pin.sym} 540 40 0 0 {name=l_540_40 sig_type=std_logic lab=VDD}
N 580 70 540 70 {lab=VSS}
C {lab_pin.sym} 540 70 0 0 {name=l_540_70 sig_type=std_logic lab=VSS}
N 580 100 540 100 {lab=VCMP}
C {lab_pin.sym} 540 100 0 0 {name=l_540_100 sig_type=std_logic lab=VCMP}
N 820 70 860 70 {lab=CLOCK_1}
C {lab_pin.sym} 860 70 0 1 {name=l_860_70 sig_type=std_logic lab=CLOCK_1}
C {hv_inverter.sym} 700 310 0 0 {name=Xclock_2}
N 580 280 540 280 {lab=VDD}
C {lab_pin.sym} 540 280 0 0 {name=l_540_280 sig_type=std_logic lab=VDD}
N 580 310 540 310 {lab=VSS}
C {lab_pin.sym} 540 310 0 0 {name=l_540_310 sig_type=std_logic lab=VSS}
N 580 340 540 340 {lab=CLOCK_1}
C {lab_pin.sym} 540 340 0 0 {name=l_540_340 sig_type=std_logic lab=CLOCK_1}
N 820 310 860 310 {lab=CK}
C {lab_pin.sym} 860 310 0 1 {name=l_860_310 sig_type=std_logic lab=CK}
C {hv_transmission_gate.sym} 700 580 0 0 {name=Xclock_pass}
N 540 520 500 520 {lab=VDD}
C {lab_pin.sym} 500 520 0 0 {name=l_500_520 sig_type=std_logic lab=VDD}
N 540 550 500 550 {lab=VSS}
C {lab_pin.sym} 500 550 0 0 {name=l_500_550 sig_type=std_logic lab=VSS}
N 540 580 500 580 {lab=VCMP}
C {lab_pin.sym} 500 580 0 0 {name=l_500_580 sig_type=std_logic lab=VCMP}
N 860 580 900 580 {lab=CLOCK_PASS}
C {lab_pin.sym} 900 580 0 1 {name=l_900_580 sig_type=std_logic lab=CLOCK_PASS}
N 540 610 500 610 {lab=VDD}
C {lab_pin.sym} 500 610 0 0 {name=l_500_610 sig_type=std_logic lab=VDD}
N 540 640 500 640 {lab=VSS}
C {lab_pin.sym} 500 640 0 0 {name=l_500_640 sig_type=std_logic lab=VSS}
C {hv_inverter.sym} 700 850 0 0 {name=Xclock_3}
N 580 820 540 820 {lab=VDD}
C {lab_pin.sym} 540 820 0 0 {name=l_540_820 sig_type=std_logic lab=VDD}
N 580 850 540 850 {lab=VSS}
C {lab_pin.sym} 540 850 0 0 {name=l_540_850 sig_type=std_logic lab=VSS}
N 580 880 540 880 {lab=CLOCK_PASS}
C {lab_pin.sym} 540 880 0 0 {name=l_540_880 sig_type=std_logic lab=CLOCK_PASS}
N 820 850 860 850 {lab=CKB}
C {lab_pin.sym} 860 850 0 1 {name=l_860_850 sig_type=std_logic lab=CKB}
C {hv_flip_flop.sym} 700 1120 0 0 {name=Xdivider}
N 580 1030 540 1030 {lab=VDD}
C {lab_pin.sym} 540 1030 0 0 {name=l_540_1030 sig_type=std_logic lab=VDD}
N 580 1060 540 1060 {lab=VSS}
C {lab_pin.sym} 540 1060 0 0 {name=l_540_1060 sig_type=std_logic lab=VSS}
N 580 1090 540 1090 {lab=QN}
C {lab_pin.sym} 540 1090 0 0 {name=l_540_1090 sig_type=std_logic lab=QN}
N 580 1120 540 1120 {lab=CK}
C {lab_pin.sym} 540 1120 0 0 {name=l_540_1120 sig_type=std_logic lab=CK}
N 580 1150 540 1150 {lab=CKB}
C {lab_pin.sym} 540 1150 0 0 {name=l_540_1150 sig_type=std_logic lab=CKB}
N 580 1180 540 1180 {lab=EN}
C {lab_pin.sym} 540 1180 0 0 {name=l_540_1180 sig_type=std_logic lab=EN}
N 820 1090 860 1090 {lab=Q}
C {lab_pin.sym} 860 1090 0 1 {name=l_860_1090 sig_type=std_logic lab=Q}
N 820 1120 860 1120 {lab=QN}
C {lab_pin.sym} 860 1120 0 1 {name=l_860_1120 sig_type=std_logic lab=QN}
C {hv_inverter.sym} 1300 70 0 0 {name=Xramp_1}
N 1180 40 1140 40 {lab=VDD}
C {lab_pin.sym} 1140 40 0 0 {name=l_1140_40 sig_type=std_logic lab=VDD}
N 1180 70 1140 70 {lab=VSS}
C {lab_pin.sym} 1140 70 0 0 {name=l_1140_70 sig_type=std_logic lab=VSS}
N 1180 100 1140 100 {lab=Q}
C {lab_pin.sym} 1140 100 0 0 {name=l_1140_100 sig_type=std_logic lab=Q}
N 1420 70 1460 70 {lab=RAMP_1}
C {lab_pin.sym} 1460 70 0 1 {name=l_1460_70 sig_type=std_logic lab=RAMP_1}
C {hv_inverter.sym} 1300 310 0 0 {name=Xramp_2}
N 1180 280 1140 280 {lab=VDD}
C {lab_pin.sym} 1140 280 0 0 {name=l_1140_280 sig_type=std_logic lab=VDD}
N 1180 310 1140 310 {lab=VSS}
C {lab_pin.sym} 1140 310 0 0 {name=l_1140_310 sig_type=std_logic lab=VSS}
N 1180 340 1140 340 {lab=RAMP_1}
C {lab_pin.sym} 1140 340 0 0 {name=l_1140_340 sig_type=std_logic lab=RAMP_1}
N 1420 310 1460 310 {lab=RAMP}
C {lab_pin.sym} 1460 310 0 1 {name=l_1460_310 sig_type=std_logic lab=RAMP}
C {hv_transmission_gate.sym} 1300 580 0 0 {name=Xramp_pass}
N 1140 520 1100 520 {lab=VDD}
C {lab_pin.sym} 1100 520 0 0 {name=l_1100_520 sig_type=std_logic lab=VDD}
N 1140 550 1100 550 {lab=VSS}
C {lab_pin.sym} 1100 550 0 0 {name=l_1100_550 sig_type=std_logic lab=VSS}
N 1140 580 1100 580 {lab=Q}
C {lab_pin.sym} 1100 580 0 0 {name=l_1100_580 sig_type=std_logic lab=Q}
N 1460 580 1500 580 {lab=RAMP_PASS}
C {lab_pin.sym} 1500 580 0 1 {name=l_1500_580 sig_type=std_logic lab=RAMP_PASS}
N 1140 610 1100 610 {lab=VDD}
C {lab_pin.sym} 1100 610 0 0 {name=l_1100_610 sig_type=std_logic lab=VDD}
N 1140 640 1100 640 {lab=VSS}
C {lab_pin.sym} 1100 640 0 0 {name=l_1100_640 sig_type=std_logic lab=VSS}
C {hv_inverter.sym} 1300 850 0 0 {name=Xramp_3}
N 1180 820 1140 820 {lab=VDD}
C {lab_pin.sym} 1140 820 0 0 {name=l_1140_820 sig_type=std_logic lab=VDD}
N 1180 850 1140 850 {lab=VSS}
C {lab_pin.sym} 1140 850 0 0 {name=l_1140_850 sig_type=std_logic lab=VSS}
N 1180 880 1140 880 {lab=RAMP_PASS}
C {lab_pin.sym} 1140 880 0 0 {name=l_1140_880 sig_type=std_logic lab=RAMP_PASS}
N 1420 850 1460 850 {lab=RAMP_B}
C {lab_pin.sym} 1460 850 0 1 {name=l_1460_850 sig_type=std_logic lab=RAMP_B}
C {hv_inverter.sym} 1300 1090 0 0 {name=Xvd50}
N 1180 1060 1140 1060 {lab=VDD}
C {lab_pin.sym} 1140 1060 0 0 {name=l_1140_1060 sig_type=std_logic lab=VDD}
N 1180 1090 1140 1090 {lab=VSS}
C {lab_pin.sym} 1140 1090 0 0 {name=l_1140_1090 sig_type=std_logic lab=VSS}
N 1180 1120 1140 1120 {lab=QN}
C {lab_pin.sym} 1140 1120 0 0 {name=l_1140_1120 sig_type=std_logic lab=QN}
N 1420 1090 1460 1090 {lab=VD50}
C {lab_pin.sym} 1460 1090 0 1 {name=l_1460_1090 sig_type=std_logic lab=VD50}
C {hv_delay_gap.sym} 1900 100 0 0 {name=Xgap_1}
N 1780 40 1740 40 {lab=VDD}
C {lab_pin.sym} 1740 40 0 0 {name=l_1740_40 sig_type=std_logic lab=VDD}
N 1780 70 1740 70 {lab=VSS}
C {lab_pin.sym} 1740 70 0 0 {name=l_1740_70 sig_type=std_logic lab=VSS}
N 1780 100 1740 100 {lab=QN}
C {lab_pin.sym} 1740 100 0 0 {name=l_1740_100 sig_type=std_logic lab=QN}
N 2020 70 2060 70 {lab=GAP_1}
C {lab_pin.sym} 2060 70 0 1 {name=l_2060_70 sig_type=std_logic lab=GAP_1}
N 2020 100 2060 100 {lab=GAP_1_B}
C {lab_pin.sym} 2060 100 0 1 {name=l_2060_100 sig_type=std_logic lab=GAP_1_B}
N 1780 130 1740 130 {lab=EN}
C {lab_pin.sym} 1740 130 0 0 {name=l_1740_130 sig_type=std_logic lab=EN}
N 1780 160 1740 160 {lab=IBIAS}
C {lab_pin.sym} 1740 160 0 0 {name=l_1740_160 sig_type=std_logic lab=IBIAS}
C {hv_delay_transfer.sym} 1900 400 0 0 {name=Xtransfer}
N 1740 340 1700 340 {lab=VDD}
C {lab_pin.sym} 1700 340 0 0 {name=l_1700_340 sig_type=std_logic lab=VDD}
N 1740 370 1700 370 {lab=VSS}
C {lab_pin.sym} 1700 370 0 0 {name=l_1700_370 sig_type=std_logic lab=VSS}
N 1740 400 1700 400 {lab=GAP_1}
C {lab_pin.sym} 1700 400 0 0 {name=l_1700_400 sig_type=std_logic lab=GAP_1}
N 2060 370 2100 370 {lab=TRANSFER_END}
C {lab_pin.sym} 2100 370 0 1 {name=l_2100_370 sig_type=std_logic lab=TRANSFER_END}
N 2060 400 2100 400 {lab=TRANSFER_END_B}
C {lab_pin.sym} 2100 400 0 1 {name=l_2100_400 sig_type=std_logic lab=TRANSFER_END_B}
N 1740 430 1700 430 {lab=EN}
C {lab_pin.sym} 1700 430 0 0 {name=l_1700_430 sig_type=std_logic lab=EN}
N 1740 460 1700 460 {lab=IBIAS}
C {lab_pin.sym} 1700 460 0 0 {name=l_1700_460 sig_type=std_logic lab=IBIAS}
C {hv_delay_gap.sym} 1900 700 0 0 {name=Xgap_2}
N 1780 640 1740 640 {lab=VDD}
C {lab_pin.sym} 1740 640 0 0 {name=l_1740_640 sig_type=std_logic lab=VDD}
N 1780 670 1740 670 {lab=VSS}
C {lab_pin.sym} 1740 670 0 0 {name=l_1740_670 sig_type=std_logic lab=VSS}
N 1780 700 1740 700 {lab=TRANSFER_END}
C {lab_pin.sym} 1740 700 0 0 {name=l_1740_700 sig_type=std_logic lab=TRANSFER_END}
N 2020 670 2060 670 {lab=GAP_2}
C {lab_pin.sym} 2060 670 0 1 {name=l_2060_670 sig_type=std_logic lab=GAP_2}
N 2020 700 2060 700 {lab=GAP_2_B}
C {lab_pin.sym} 2060 700 0 1 {name=l_2060_700 sig_type=std_logic lab=GAP_2_B}
N 1780 730 1740 730 {lab=EN}
C {lab_pin.sym} 1740 730 0 0 {name=l_1740_730 sig_type=std_logic lab=EN}
N 1780 760 1740 760 {lab=IBIAS}
C {lab_pin.sym} 1740 760 0 0 {name=l_1740_760 sig_type=std_logic lab=IBIAS}
C {hv_delay_reset.sym} 1900 1000 0 0 {name=Xreset}
N 1760 940 1720 940 {lab=VDD}
C {lab_pin.sym} 1720 940 0 0 {name=l_1720_940 sig_type=std_logic lab=VDD}
N 1760 970 1720 970 {lab=VSS}
C {lab_pin.sym} 1720 970 0 0 {name=l_1720_970 sig_type=std_logic lab=VSS}
N 1760 1000 1720 1000 {lab=GAP_2}
C {lab_pin.sym} 1720 1000 0 0 {name=l_1720_1000 sig_type=std_logic lab=GAP_2}
N 2040 970 2080 970 {lab=RESET_END}
C {lab_pin.sym} 2080 970 0 1 {name=l_2080_970 sig_type=std_logic lab=RESET_END}
N 2040 1000 2080 1000 {lab=RESET_END_B}
C {lab_pin.sym} 2080 1000 0 1 {name=l_2080_1000 sig_type=std_logic lab=RESET_END_B}
N 1760 1030 1720 1030 {lab=EN}
C {lab_pin.sym} 1720 1030 0 0 {name=l_1720_1030 sig_type=std_logic lab=EN}
N 1760 1060 1720 1060 {lab=IBIAS}
C {lab_pin.sym} 1720 1060 0 0 {name=l_1720_1060 sig_type=std_logic lab=IBIAS}
C {hv_nand2.sym} 2500 70 0 0 {name=Xtransfer_nand}
N 2400 10 2360 10 {lab=VDD}
C {lab_pin.sym} 2360 10 0 0 {name=l_2360_10 sig_type=std_logic lab=VDD}
N 2400 40 2360 40 {lab=VSS}
C {lab_pin.sym} 2360 40 0 0 {name=l_2360_40 sig_type=std_logic lab=VSS}
N 2400 70 2360 70 {lab=GAP_1}
C {lab_pin.sym} 2360 70 0 0 {name=l_2360_70 sig_type=std_logic lab=GAP_1}
N 2400 100 2360 100 {lab=TRANSFER_END_B}
C {lab_pin.sym} 2360 100 0 0 {name=l_2360_100 sig_type=std_logic lab=TRANSFER_END_B}
N 2600 70 2640 70 {lab=TRANSFER_PULSE_B}
C {lab_pin.sym} 2640 70 0 1 {name=l_2640_70 sig_type=std_logic lab=TRANSFER_PULSE_B}
C {hv_inverter.sym} 2500 310 0 0 {name=Xtransfer_pulse}
N 2380 280 2340 280 {lab=VDD}
C {lab_pin.sym} 2340 280 0 0 {name=l_2340_280 sig_type=std_logic lab=VDD}
N 2380 310 2340 310 {lab=VSS}
C {lab_pin.sym} 2340 310 0 0 {name=l_2340_310 sig_type=std_logic lab=VSS}
N 2380 340 2340 340 {lab=TRANSFER_PULSE_B}
C {lab_pin.sym} 2340 340 0 0 {name=l_2340_340 sig_type=std_logic lab=TRANSFER_PULSE_B}
N 2620 310 2660 310 {lab=TRANSFER_PULSE}
C {lab_pin.sym} 2660 310 0 1 {name=l_2660_310 sig_type=std_logic lab=TRANSFER_PULSE}
C {hv_nand2.sym} 2500 550 0 0 {name=Xtransfer_enable}
N 2400 490 2360 490 {lab=VDD}
C {lab_pin.sym} 2360 490 0 0 {name=l_2360_490 sig_type=std_logic lab=VDD}
N 2400 520 2360 520 {lab=VSS}
C {lab_pin.sym} 2360 520 0 0 {name=l_2360_520 sig_type=std_logic lab=VSS}
N 2400 550 2360 550 {lab=TRANSFER_PULSE}
C {lab_pin.sym} 2360 550 0 0 {name=l_2360_550 sig_type=std_logic lab=TRANSFER_PULSE}
N 2400 580 2360 580 {lab=EN}
C {lab_pin.sym} 2360 580 0 0 {name=l_2360_580 sig_type=std_logic lab=EN}
N 2600 550 2640 550 {lab=TRANSFER_B}
C {lab_pin.sym} 2640 550 0 1 {name=l_2640_550 sig_type=std_logic lab=TRANSFER_B}
C {hv_transmission_gate.sym} 2500 820 0 0 {name=Xtransfer_pass}
N 2340 760 2300 760 {lab=VDD}
C {lab_pin.sym} 2300 760 0 0 {name=l_2300_760 sig_type=std_logic lab=VDD}
N 2340 790 2300 790 {lab=VSS}
C {lab_pin.sym} 2300 790 0 0 {name=l_2300_790 sig_type=std_logic lab=VSS}
N 2340 820 2300 820 {lab=TRANSFER_B}
C {lab_pin.sym} 2300 820 0 0 {name=l_2300_820 sig_type=std_logic lab=TRANSFER_B}
N 2660 820 2700 820 {lab=TRANSFER_PASS}
C {lab_pin.sym} 2700 820 0 1 {name=l_2700_820 sig_type=std_logic lab=TRANSFER_PASS}
N 2340 850 2300 850 {lab=VDD}
C {lab_pin.sym} 2300 850 0 0 {name=l_2300_850 sig_type=std_logic lab=VDD}
N 2340 880 2300 880 {lab=VSS}
C {lab_pin.sym} 2300 880 0 0 {name=l_2300_880 sig_type=std_logic lab=VSS}
C {hv_inverter.sym} 2500 1090 0 0 {name=Xtransfer_1}
N 2380 1060 2340 1060 {lab=VDD}
C {lab_pin.sym} 2340 1060 0 0 {name=l_2340_1060 sig_type=std_logic lab=VDD}
N 2380 1090 2340 1090 {lab=VSS}
C {lab_pin.sym} 2340 1090 0 0 {name=l_2340_1090 sig_type=std_logic lab=VSS}
N 2380 1120 2340 1120 {lab=TRANSFER_PASS}
C {lab_pin.sym} 2340 1120 0 0 {name=l_2340_1120 sig_type=std_logic lab=TRANSFER_PASS}
N 2620 1090 2660 1090 {lab=XFER}
C {lab_pin.sym} 2660 1090 0 1 {name=l_2660_1090 sig_type=std_logic lab=XFER}
C {hv_inverter.sym} 2500 1330 0 0 {name=Xtransfer_2}
N 2380 1300 2340 1300 {lab=VDD}
C {lab_pin.sym} 2340 1300 0 0 {name=l_2340_1300 sig_type=std_logic lab=VDD}
N 2380 1330 2340 1330 {lab=VSS}
C {lab_pin.sym} 2340 1330 0 0 {name=l_2340_1330 sig_type=std_logic lab=VSS}
N 2380 1360 2340 1360 {lab=TRANSFER_B}
C {lab_pin.sym} 2340 1360 0 0 {name=l_2340_1360 sig_type=std_logic lab=TRANSFER_B}
N 2620 1330 2660 1330 {lab=TRANSFER_2}
C {lab_pin.sym} 2660 1330 0 1 {name=l_2660_1330 sig_type=std_logic lab=TRANSFER_2}
C {hv_inverter.sym} 2500 1570 0 0 {name=Xtransfer_3}
N 2380 1540 2340 1540 {lab=VDD}
C {lab_pin.sym} 2340 1540 0 0 {name=l_2340_1540 sig_type=std_logic lab=VDD}
N 2380 1570 2340 1570 {lab=VSS}
C {lab_pin.sym} 2340 1570 0 0 {name=l_2340_1570 sig_type=std_logic lab=VSS}
N 2380 1600 2340 1600 {lab=TRANSFER_2}
C {lab_pin.sym} 2340 1600 0 0 {name=l_2340_1600 sig_type=std_logic lab=TRANSFER_2}
N 2620 1570 2660 1570 {lab=XFER_B}
C {lab_pin.sym} 2660 1570 0 1 {name=l_2660_1570 sig_type=std_logic lab=XFER_B}
C {hv_nand2.sym} 3100 70 0 0 {name=Xreset_nand}
N 3000 10 2960 10 {lab=VDD}
C {lab_pin.sym} 2960 10 0 0 {name=l_2960_10 sig_type=std_logic lab=VDD}
N 3000 40 2960 40 {lab=VSS}
C {lab_pin.sym} 2960 40 0 0 {name=l_2960_40 sig_type=std_logic lab=VSS}
N 3000 70 2960 70 {lab=GAP_2}
C {lab_pin.sym} 2960 70 0 0 {name=l_2960_70 sig_type=std_logic lab=GAP_2}
N 3000 100 2960 100 {lab=RESET_END_B}
C {lab_pin.sym} 2960 100 0 0 {name=l_2960_100 sig_type=std_logic lab=RESET_END_B}
N 3200 70 3240 70 {lab=RESET_PULSE_B}
C {lab_pin.sym} 3240 70 0 1 {name=l_3240_70 sig_type=std_logic lab=RESET_PULSE_B}
C {hv_inverter.sym} 3100 310 0 0 {name=Xenable_b}
N 2980 280 2940 280 {lab=VDD}
C {lab_pin.sym} 2940 280 0 0 {name=l_2940_280 sig_type=std_logic lab=VDD}
N 2980 310 2940 310 {lab=VSS}
C {lab_pin.sym} 2940 310 0 0 {name=l_2940_310 sig_type=std_logic lab=VSS}
N 2980 340 2940 340 {lab=EN}
C {lab_pin.sym} 2940 340 0 0 {name=l_2940_340 sig_type=std_logic lab=EN}
N 3220 310 3260 310 {lab=EN_B}
C {lab_pin.sym} 3260 310 0 1 {name=l_3260_310 sig_type=std_logic lab=EN_B}
C {hv_nand2.sym} 3100 550 0 0 {name=Xreset_idle}
N 3000 490 2960 490 {lab=VDD}
C {lab_pin.sym} 2960 490 0 0 {name=l_2960_490 sig_type=std_logic lab=VDD}
N 3000 520 2960 520 {lab=VSS}
C {lab_pin.sym} 2960 520 0 0 {name=l_2960_520 sig_type=std_logic lab=VSS}
N 3000 550 2960 550 {lab=EN_B}
C {lab_pin.sym} 2960 550 0 0 {name=l_2960_550 sig_type=std_logic lab=EN_B}
N 3000 580 2960 580 {lab=XFER_B}
C {lab_pin.sym} 2960 580 0 0 {name=l_2960_580 sig_type=std_logic lab=XFER_B}
N 3200 550 3240 550 {lab=RESET_IDLE_B}
C {lab_pin.sym} 3240 550 0 1 {name=l_3240_550 sig_type=std_logic lab=RESET_IDLE_B}
C {hv_nand2.sym} 3100 790 0 0 {name=Xreset_out}
N 3000 730 2960 730 {lab=VDD}
C {lab_pin.sym} 2960 730 0 0 {name=l_2960_730 sig_type=std_logic lab=VDD}
N 3000 760 2960 760 {lab=VSS}
C {lab_pin.sym} 2960 760 0 0 {name=l_2960_760 sig_type=std_logic lab=VSS}
N 3000 790 2960 790 {lab=RESET_PULSE_B}
C {lab_pin.sym} 2960 790 0 0 {name=l_2960_790 sig_type=std_logic lab=RESET_PULSE_B}
N 3000 820 2960 820 {lab=RESET_IDLE_B}
C {lab_pin.sym} 2960 820 0 0 {name=l_2960_820 sig_type=std_logic lab=RESET_IDLE_B}
N 3200 790 3240 790 {lab=RST}
C {lab_pin.sym} 3240 790 0 1 {name=l_3240_790 sig_type=std_logic lab=RST}
C {hv_delay_watchdog.sym} 3700 100 0 0 {name=Xwatchdog_high}
N 3540 40 3500 40 {lab=VDD}
C {lab_pin.sym} 3500 40 0 0 {name=l_3500_40 sig_type=std_logic lab=VDD}
N 3540 70 3500 70 {lab=VSS}
C {lab_pin.sym} 3500 70 0 0 {name=l_3500_70 sig_type=std_logic lab=VSS}
N 3540 100 3500 100 {lab=VD50}
C {lab_pin.sym} 3500 100 0 0 {name=l_3500_100 sig_type=std_logic lab=VD50}
N 3860 70 3900 70 {lab=WATCHDOG_HIGH}
C {lab_pin.sym} 3900 70 0 1 {name=l_3900_70 sig_type=std_logic lab=WATCHDOG_HIGH}
N 3860 100 3900 100 {lab=WATCHDOG_HIGH_B}
C {lab_pin.sym} 3900 100 0 1 {name=l_3900_100 sig_type=std_logic lab=WATCHDOG_HIGH_B}
N 3540 130 3500 130 {lab=VDD}
C {lab_pin.sym} 3500 130 0 0 {name=l_3500_130 sig_type=std_logic lab=VDD}
N 3540 160 3500 160 {lab=IBIAS}
C {lab_pin.sym} 3500 160 0 0 {name=l_3500_160 sig_type=std_logic lab=IBIAS}
C {hv_delay_watchdog.sym} 3700 400 0 0 {name=Xwatchdog_low}
N 3540 340 3500 340 {lab=VDD}
C {lab_pin.sym} 3500 340 0 0 {name=l_3500_340 sig_type=std_logic lab=VDD}
N 3540 370 3500 370 {lab=VSS}
C {lab_pin.sym} 3500 370 0 0 {name=l_3500_370 sig_type=std_logic lab=VSS}
N 3540 400 3500 400 {lab=QN}
C {lab_pin.sym} 3500 400 0 0 {name=l_3500_400 sig_type=std_logic lab=QN}
N 3860 370 3900 370 {lab=WATCHDOG_LOW}
C {lab_pin.sym} 3900 370 0 1 {name=l_3900_370 sig_type=std_logic lab=WATCHDOG_LOW}
N 3860 400 3900 400 {lab=WATCHDOG_LOW_B}
C {lab_pin.sym} 3900 400 0 1 {name=l_3900_400 sig_type=std_logic lab=WATCHDOG_LOW_B}
N 3540 430 3500 430 {lab=EN}
C {lab_pin.sym} 3500 430 0 0 {name=l_3500_430 sig_type=std_logic lab=EN}
N 3540 460 3500 460 {lab=IBIAS}
C {lab_pin.sym} 3500 460 0 0 {name=l_3500_460 sig_type=std_logic lab=IBIAS}
C {hv_nand2.sym} 3700 670 0 0 {name=Xwatchdog_nand}
N 3600 610 3560 610 {lab=VDD}
C {lab_pin.sym} 3560 610 0 0 {name=l_3560_610 sig_type=std_logic lab=VDD}
N 3600 640 3560 640 {lab=VSS}
C {lab_pin.sym} 3560 640 0 0 {name=l_3560_640 sig_type=std_logic lab=VSS}
N 3600 670 3560 670 {lab=WATCHDOG_HIGH_B}
C {lab_pin.sym} 3560 670 0 0 {name=l_3560_670 sig_type=std_logic lab=WATCHDOG_HIGH_B}
N 3600 700 3560 700 {lab=WATCHDOG_LOW_B}
C {lab_pin.sym} 3560 700 0 0 {name=l_3560_700 sig_type=std_logic lab=WATCHDOG_LOW_B}
N 3800 670 3840 670 {lab=WATCHDOG}
C {lab_pin.sym} 3840 670 0 1 {name=l_3840_670 sig_type=std_logic lab=WATCHDOG}
