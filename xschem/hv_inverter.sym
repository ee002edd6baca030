v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -70 100 -70 100 70 -100 70 -100 -70 {}
T {@symname} -50 -6 0 0 0.3 0.3 {}
T {@name} 100 -90 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -120 -30 -100 -30 {}
T {VDD} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -120 0 -100 0 {}
T {VSS} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=A dir=in sim_pinnumber=3}
L 4 -120 30 -100 30 {}
T {A} -95 24 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=Y dir=out sim_pinnumber=4}
L 4 100 0 120 0 {}
T {Y} 95 -6 0 1 0.2 0.2 {}
