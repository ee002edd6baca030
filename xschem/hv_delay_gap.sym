v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
T {@symname} -55 -6 0 0 0.3 0.3 {}
T {@name} 100 -120 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -120 -30 -100 -30 {}
T {VSS} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A dir=in sim_pinnumber=3}
L 4 -120 0 -100 0 {}
T {A} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=Y dir=out sim_pinnumber=4}
L 4 100 -30 120 -30 {}
T {Y} 95 -36 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=Y_B dir=out sim_pinnumber=5}
L 4 100 0 120 0 {}
T {Y_B} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=EN dir=in sim_pinnumber=6}
L 4 -120 30 -100 30 {}
T {EN} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PBIAS dir=in sim_pinnumber=7}
L 4 -120 60 -100 60 {}
T {PBIAS} -95 54 0 0 0.2 0.2 {}
