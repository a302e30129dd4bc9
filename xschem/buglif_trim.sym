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
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
L 7 -100 40 -80 40 {}
T {PD} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PDB dir=in}
L 7 -100 60 -80 60 {}
T {PDB} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IREF dir=in}
L 7 -100 80 -80 80 {}
T {IREF} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM0 dir=in}
L 7 -100 100 -80 100 {}
T {TRIM0} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM1 dir=in}
L 7 -100 120 -80 120 {}
T {TRIM1} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM2 dir=in}
L 7 -100 140 -80 140 {}
T {TRIM2} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM3 dir=in}
L 7 -100 160 -80 160 {}
T {TRIM3} -75 154 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
L 7 80 0 100 0 {}
T {VBN} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBP dir=out}
L 7 80 20 100 20 {}
T {VBP} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VBNC dir=out}
L 7 80 40 100 40 {}
T {VBNC} 75 34 0 1 0.2 0.2 {}
T {@symname} -30 84 0 0 0.25 0.25 {}
T {@name} -80 -35 0 0 0.2 0.2 {}
