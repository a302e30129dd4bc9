v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 80 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout sim_pinnumber=1}
L 4 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -120 -20 -100 -20 {}
T {VSS} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=PD dir=in sim_pinnumber=3}
L 4 -120 20 -100 20 {}
T {PD} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PDB dir=in sim_pinnumber=4}
L 4 -120 60 -100 60 {}
T {PDB} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IREF dir=out sim_pinnumber=5}
L 4 100 0 120 0 {}
T {IREF} 55 -6 0 0 0.2 0.2 {}
