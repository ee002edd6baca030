v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by draw_fvc.py.} -400 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VCMP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=TRIM5}
C {iopin.sym} -400 400 0 0 {name=p11 lab=IBIAS}
C {opin.sym} -400 440 0 0 {name=p12 lab=VPK}
C {iopin.sym} -400 480 0 0 {name=p13 lab=IBIAS_OTA}
C {fvc_phases.sym} 0 0 0 0 {name=Xphases}
N -140 -60 -180 -60 {lab=VDD}
C {lab_pin.sym} -180 -60 0 0 {name=l_-180_-60 sig_type=std_logic lab=VDD}
N -140 -30 -180 -30 {lab=VSS}
C {lab_pin.sym} -180 -30 0 0 {name=l_-180_-30 sig_type=std_logic lab=VSS}
N -140 0 -180 0 {lab=VCMP}
C {lab_pin.sym} -180 0 0 0 {name=l_-180_0 sig_type=std_logic lab=VCMP}
N -140 30 -180 30 {lab=EN}
C {lab_pin.sym} -180 30 0 0 {name=l_-180_30 sig_type=std_logic lab=EN}
N -140 60 -180 60 {lab=IBIAS_PHASES}
C {lab_pin.sym} -180 60 0 0 {name=l_-180_60 sig_type=std_logic lab=IBIAS_PHASES}
N 140 -90 180 -90 {lab=VD50}
C {lab_pin.sym} 180 -90 0 1 {name=l_180_-90 sig_type=std_logic lab=VD50}
N 140 -60 180 -60 {lab=RAMP}
C {lab_pin.sym} 180 -60 0 1 {name=l_180_-60 sig_type=std_logic lab=RAMP}
N 140 -30 180 -30 {lab=RAMP_B}
C {lab_pin.sym} 180 -30 0 1 {name=l_180_-30 sig_type=std_logic lab=RAMP_B}
N 140 0 180 0 {lab=XFER}
C {lab_pin.sym} 180 0 0 1 {name=l_180_0 sig_type=std_logic lab=XFER}
N 140 30 180 30 {lab=XFER_B}
C {lab_pin.sym} 180 30 0 1 {name=l_180_30 sig_type=std_logic lab=XFER_B}
N 140 60 180 60 {lab=RST}
C {lab_pin.sym} 180 60 0 1 {name=l_180_60 sig_type=std_logic lab=RST}
N 140 90 180 90 {lab=WATCHDOG}
C {lab_pin.sym} 180 90 0 1 {name=l_180_90 sig_type=std_logic lab=WATCHDOG}
C {trim_dac.sym} 600 0 0 0 {name=Xdac}
N 480 -180 440 -180 {lab=VDD}
C {lab_pin.sym} 440 -180 0 0 {name=l_440_-180 sig_type=std_logic lab=VDD}
N 480 -150 440 -150 {lab=VSS}
C {lab_pin.sym} 440 -150 0 0 {name=l_440_-150 sig_type=std_logic lab=VSS}
N 480 -120 440 -120 {lab=IBIAS}
C {lab_pin.sym} 440 -120 0 0 {name=l_440_-120 sig_type=std_logic lab=IBIAS}
N 480 -90 440 -90 {lab=EN}
C {lab_pin.sym} 440 -90 0 0 {name=l_440_-90 sig_type=std_logic lab=EN}
N 480 -60 440 -60 {lab=TRIM0}
C {lab_pin.sym} 440 -60 0 0 {name=l_440_-60 sig_type=std_logic lab=TRIM0}
N 480 -30 440 -30 {lab=TRIM1}
C {lab_pin.sym} 440 -30 0 0 {name=l_440_-30 sig_type=std_logic lab=TRIM1}
N 480 0 440 0 {lab=TRIM2}
C {lab_pin.sym} 440 0 0 0 {name=l_440_0 sig_type=std_logic lab=TRIM2}
N 480 30 440 30 {lab=TRIM3}
C {lab_pin.sym} 440 30 0 0 {name=l_440_30 sig_type=std_logic lab=TRIM3}
N 480 60 440 60 {lab=TRIM4}
C {lab_pin.sym} 440 60 0 0 {name=l_440_60 sig_type=std_logic lab=TRIM4}
N 480 90 440 90 {lab=TRIM5}
C {lab_pin.sym} 440 90 0 0 {name=l_440_90 sig_type=std_logic lab=TRIM5}
N 480 120 440 120 {lab=RAMP}
C {lab_pin.sym} 440 120 0 0 {name=l_440_120 sig_type=std_logic lab=RAMP}
N 480 150 440 150 {lab=RAMP_B}
C {lab_pin.sym} 440 150 0 0 {name=l_440_150 sig_type=std_logic lab=RAMP_B}
N 720 -180 760 -180 {lab=C1}
C {lab_pin.sym} 760 -180 0 1 {name=l_760_-180 sig_type=std_logic lab=C1}
N 720 -150 760 -150 {lab=IBIAS_PHASES}
C {lab_pin.sym} 760 -150 0 1 {name=l_760_-150 sig_type=std_logic lab=IBIAS_PHASES}
N 720 -120 760 -120 {lab=IBIAS_OTA}
C {lab_pin.sym} 760 -120 0 1 {name=l_760_-120 sig_type=std_logic lab=IBIAS_OTA}
C {fvc_caps.sym} 1100 0 0 0 {name=Xcaps}
N 1000 -30 960 -30 {lab=C1}
C {lab_pin.sym} 960 -30 0 0 {name=l_960_-30 sig_type=std_logic lab=C1}
N 1000 0 960 0 {lab=VPK}
C {lab_pin.sym} 960 0 0 0 {name=l_960_0 sig_type=std_logic lab=VPK}
N 1000 30 960 30 {lab=VSS}
C {lab_pin.sym} 960 30 0 0 {name=l_960_30 sig_type=std_logic lab=VSS}
C {hv_transmission_gate.sym} 1100 300 0 0 {name=Xtransfer}
N 940 240 900 240 {lab=VDD}
C {lab_pin.sym} 900 240 0 0 {name=l_900_240 sig_type=std_logic lab=VDD}
N 940 270 900 270 {lab=VSS}
C {lab_pin.sym} 900 270 0 0 {name=l_900_270 sig_type=std_logic lab=VSS}
N 940 300 900 300 {lab=C1}
C {lab_pin.sym} 900 300 0 0 {name=l_900_300 sig_type=std_logic lab=C1}
N 1260 300 1300 300 {lab=VPK}
C {lab_pin.sym} 1300 300 0 1 {name=l_1300_300 sig_type=std_logic lab=VPK}
N 940 330 900 330 {lab=XFER}
C {lab_pin.sym} 900 330 0 0 {name=l_900_330 sig_type=std_logic lab=XFER}
N 940 360 900 360 {lab=XFER_B}
C {lab_pin.sym} 900 360 0 0 {name=l_900_360 sig_type=std_logic lab=XFER_B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Mreset
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1580 0 1540 0 {lab=RST}
C {lab_pin.sym} 1540 0 0 0 {name=l_1540_0 sig_type=std_logic lab=RST}
N 1620 -30 1620 -60 {lab=C1}
C {lab_pin.sym} 1620 -60 0 1 {name=l_1620_-60 sig_type=std_logic lab=C1}
N 1620 30 1620 60 {lab=VSS}
C {lab_pin.sym} 1620 60 0 1 {name=l_1620_60 sig_type=std_logic lab=VSS}
N 1620 0 1660 0 {lab=VSS}
C {lab_pin.sym} 1660 0 0 1 {name=l_1660_0 sig_type=std_logic lab=VSS}
C {hv_inverter.sym} 0 400 0 0 {name=Xprecharge_driver}
N -120 370 -160 370 {lab=VDD}
C {lab_pin.sym} -160 370 0 0 {name=l_-160_370 sig_type=std_logic lab=VDD}
N -120 400 -160 400 {lab=VSS}
C {lab_pin.sym} -160 400 0 0 {name=l_-160_400 sig_type=std_logic lab=VSS}
N -120 430 -160 430 {lab=WATCHDOG}
C {lab_pin.sym} -160 430 0 0 {name=l_-160_430 sig_type=std_logic lab=WATCHDOG}
N 120 400 160 400 {lab=PRECHARGE_B}
C {lab_pin.sym} 160 400 0 1 {name=l_160_400 sig_type=std_logic lab=PRECHARGE_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=Mprecharge
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 380 400 340 400 {lab=PRECHARGE_B}
C {lab_pin.sym} 340 400 0 0 {name=l_340_400 sig_type=std_logic lab=PRECHARGE_B}
N 420 370 420 340 {lab=VDD}
C {lab_pin.sym} 420 340 0 1 {name=l_420_340 sig_type=std_logic lab=VDD}
N 420 430 420 460 {lab=VPK}
C {lab_pin.sym} 420 460 0 1 {name=l_420_460 sig_type=std_logic lab=VPK}
N 420 400 460 400 {lab=VDD}
C {lab_pin.sym} 460 400 0 1 {name=l_460_400 sig_type=std_logic lab=VDD}
