v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
T {@symname} -35 -6 0 0 0.3 0.3 {}
T {@name} 80 -90 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -100 -60 -80 -60 {}
T {VDD} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in sim_pinnumber=3}
L 4 -100 0 -80 0 {}
T {A} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=B dir=in sim_pinnumber=4}
L 4 -100 30 -80 30 {}
T {B} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out sim_pinnumber=5}
L 4 80 0 100 0 {}
T {Y} 75 -6 0 1 0.2 0.2 {}
