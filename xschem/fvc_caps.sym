v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 80 -80 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=C1 dir=inout sim_pinnumber=1}
L 4 -100 -30 -80 -30 {}
T {C1} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=C2 dir=inout sim_pinnumber=2}
L 4 -100 0 -80 0 {}
T {C2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout sim_pinnumber=3}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
