v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -130 120 -130 120 130 -120 130 -120 -130 {}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 120 -150 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -140 -60 -120 -60 {}
T {VDD} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -140 -30 -120 -30 {}
T {VSS} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VCMP dir=in sim_pinnumber=3}
L 4 -140 0 -120 0 {}
T {VCMP} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=EN dir=in sim_pinnumber=4}
L 4 -140 30 -120 30 {}
T {EN} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=IBIAS dir=inout sim_pinnumber=5}
L 4 -140 60 -120 60 {}
T {IBIAS} -115 54 0 0 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=VD50 dir=out sim_pinnumber=6}
L 4 120 -90 140 -90 {}
T {VD50} 115 -96 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=RAMP dir=out sim_pinnumber=7}
L 4 120 -60 140 -60 {}
T {RAMP} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=RAMP_B dir=out sim_pinnumber=8}
L 4 120 -30 140 -30 {}
T {RAMP_B} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=XFER dir=out sim_pinnumber=9}
L 4 120 0 140 0 {}
T {XFER} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=XFER_B dir=out sim_pinnumber=10}
L 4 120 30 140 30 {}
T {XFER_B} 115 24 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=RST dir=out sim_pinnumber=11}
L 4 120 60 140 60 {}
T {RST} 115 54 0 1 0.2 0.2 {}
B 5 137.5 87.5 142.5 92.5 {name=WATCHDOG dir=out sim_pinnumber=12}
L 4 120 90 140 90 {}
T {WATCHDOG} 115 84 0 1 0.2 0.2 {}
