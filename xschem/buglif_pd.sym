v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
L 7 -100 40 -80 40 {}
T {PD} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=PDB dir=out}
L 7 80 0 100 0 {}
T {PDB} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=N2 dir=inout}
L 7 80 20 100 20 {}
T {N2} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
L 7 -100 60 -80 60 {}
T {VBP} -75 54 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VBNQF dir=inout}
L 7 80 40 100 40 {}
T {VBNQF} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=IIN dir=inout}
L 7 -100 100 -80 100 {}
T {IIN} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBN dir=in}
L 7 -100 80 -80 80 {}
T {VBN} -75 74 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VBPQF dir=inout}
L 7 80 60 100 60 {}
T {VBPQF} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VBP2F dir=inout}
L 7 80 80 100 80 {}
T {VBP2F} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VBP3 dir=inout}
L 7 80 100 100 100 {}
T {VBP3} 75 94 0 1 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VBNQS dir=in}
L 7 -100 120 -80 120 {}
T {VBNQS} -75 114 0 0 0.2 0.2 {}
T {@symname} -30 160 0 0 0.25 0.25 {}
T {@name} -80 -35 0 0 0.2 0.2 {}
