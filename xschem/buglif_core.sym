v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 390 100 390 {}
L 4 -100 -20 -100 390 {}
L 4 100 -20 100 390 {}
T {@symname} -90 -50 0 0 0.3 0.3 {}
T {@name} -90 400 0 0 0.25 0.25 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 7 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IIN dir=inout}
L 7 -120 40 -100 40 {}
T {IIN} -95 34 0 0 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=N4 dir=inout}
L 7 100 60 120 60 {}
T {N4} 60 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBN dir=in}
L 7 -120 80 -100 80 {}
T {VBN} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=PD dir=in}
L 7 -120 120 -100 120 {}
T {PD} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=PDB dir=in}
L 7 -120 140 -100 140 {}
T {PDB} -95 134 0 0 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=n1 dir=inout}
L 7 100 160 120 160 {}
T {n1} 70 154 0 0 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=n2 dir=inout}
L 7 100 180 120 180 {}
T {n2} 70 174 0 0 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=x dir=inout}
L 7 100 200 120 200 {}
T {x} 70 194 0 0 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=vbnqf dir=inout}
L 7 100 220 120 220 {}
T {vbnqf} 50 214 0 0 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=vbpqf dir=inout}
L 7 100 240 120 240 {}
T {vbpqf} 50 234 0 0 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=vbp2f dir=inout}
L 7 100 260 120 260 {}
T {vbp2f} 50 254 0 0 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=vbp3 dir=inout}
L 7 100 280 120 280 {}
T {vbp3} 50 274 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=VBNC dir=in}
L 7 -120 160 -100 160 {}
T {VBNC} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=IREF dir=in}
L 7 -120 180 -100 180 {}
T {IREF} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TRIM0 dir=in}
L 7 -120 200 -100 200 {}
T {TRIM0} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TRIM1 dir=in}
L 7 -120 220 -100 220 {}
T {TRIM1} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TRIM2 dir=in}
L 7 -120 240 -100 240 {}
T {TRIM2} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TRIM3 dir=in}
L 7 -120 260 -100 260 {}
T {TRIM3} -95 254 0 0 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=vbnqs dir=inout}
L 7 100 300 120 300 {}
T {vbnqs} 50 294 0 0 0.2 0.2 {}
