v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 80 -120 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -100 -90 -80 -90 {}
T {VDD} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in sim_pinnumber=3}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in sim_pinnumber=4}
L 4 -100 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out sim_pinnumber=5}
L 4 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in sim_pinnumber=6}
L 4 -100 30 -80 30 {}
T {EN} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IBIAS dir=inout sim_pinnumber=7}
L 4 -100 60 -80 60 {}
T {IBIAS} -75 54 0 0 0.2 0.2 {}
