v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -140 -100 140 -100 140 100 -140 100 -140 -100 {}
T {@symname} -75 -6 0 0 0.3 0.3 {}
T {@name} 140 -120 0 0 0.2 0.2 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -160 -60 -140 -60 {}
T {VDD} -135 -66 0 0 0.2 0.2 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -160 -30 -140 -30 {}
T {VSS} -135 -36 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=A dir=in sim_pinnumber=3}
L 4 -160 0 -140 0 {}
T {A} -135 -6 0 0 0.2 0.2 {}
B 5 157.5 -32.5 162.5 -27.5 {name=Y dir=out sim_pinnumber=4}
L 4 140 -30 160 -30 {}
T {Y} 135 -36 0 1 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=Y_B dir=out sim_pinnumber=5}
L 4 140 0 160 0 {}
T {Y_B} 135 -6 0 1 0.2 0.2 {}
B 5 -162.5 27.5 -157.5 32.5 {name=EN dir=in sim_pinnumber=6}
L 4 -160 30 -140 30 {}
T {EN} -135 24 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=PBIAS dir=in sim_pinnumber=7}
L 4 -160 60 -140 60 {}
T {PBIAS} -135 54 0 0 0.2 0.2 {}
