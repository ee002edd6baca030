v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -165 100 -165 100 165 -100 165 -100 -165 {}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} 100 -185 0 0 0.2 0.2 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -120 -150 -100 -150 {}
T {VDD} -95 -156 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -120 -120 -100 -120 {}
T {VSS} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VCMP dir=in sim_pinnumber=3}
L 4 -120 -90 -100 -90 {}
T {VCMP} -95 -96 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=EN dir=in sim_pinnumber=4}
L 4 -120 -60 -100 -60 {}
T {EN} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=TRIM0 dir=in sim_pinnumber=5}
L 4 -120 -30 -100 -30 {}
T {TRIM0} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=TRIM1 dir=in sim_pinnumber=6}
L 4 -120 0 -100 0 {}
T {TRIM1} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=TRIM2 dir=in sim_pinnumber=7}
L 4 -120 30 -100 30 {}
T {TRIM2} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=TRIM3 dir=in sim_pinnumber=8}
L 4 -120 60 -100 60 {}
T {TRIM3} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TRIM4 dir=in sim_pinnumber=9}
L 4 -120 90 -100 90 {}
T {TRIM4} -95 84 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM5 dir=in sim_pinnumber=10}
L 4 -120 120 -100 120 {}
T {TRIM5} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=IBIAS dir=inout sim_pinnumber=11}
L 4 -120 150 -100 150 {}
T {IBIAS} -95 144 0 0 0.2 0.2 {}
B 5 117.5 -152.5 122.5 -147.5 {name=VPK dir=out sim_pinnumber=12}
L 4 100 -150 120 -150 {}
T {VPK} 95 -156 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=IBIAS_OTA dir=inout sim_pinnumber=13}
L 4 100 -120 120 -120 {}
T {IBIAS_OTA} 95 -126 0 1 0.2 0.2 {}
