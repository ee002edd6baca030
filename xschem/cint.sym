v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 80 -70 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCNTL dir=inout sim_pinnumber=1}
L 4 -100 -20 -80 -20 {}
T {VCNTL} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
