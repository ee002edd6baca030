v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -100 120 -100 120 100 -120 100 -120 -100 {}
T {@symname} -65 -6 0 0 0.3 0.3 {}
T {@name} 120 -120 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -140 -60 -120 -60 {}
T {VDD} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -140 -30 -120 -30 {}
T {VSS} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=A dir=in sim_pinnumber=3}
L 4 -140 0 -120 0 {}
T {A} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=Y dir=out sim_pinnumber=4}
L 4 120 -30 140 -30 {}
T {Y} 115 -36 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=Y_B dir=out sim_pinnumber=5}
L 4 120 0 140 0 {}
T {Y_B} 115 -6 0 1 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=EN dir=in sim_pinnumber=6}
L 4 -140 30 -120 30 {}
T {EN} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=PBIAS dir=in sim_pinnumber=7}
L 4 -140 60 -120 60 {}
T {PBIAS} -115 54 0 0 0.2 0.2 {}
