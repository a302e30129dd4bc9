v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down: PD inverter and the hold on N4} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 0 -110 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=N4}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MINVP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 lab=PDB}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 lab=VDD}
T {thick oxide: leaks pA at 85 C} 350 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 50 0 0 {name=MINVN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 20 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 280 50 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 320 80 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 50 0 1 {name=l8 lab=VSS}
T {thick oxide: leaks pA at 85 C} 350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MHOLD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l9 lab=N4}
C {devices/lab_pin.sym} 580 50 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 620 80 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 50 0 1 {name=l12 lab=VSS}
T {holds M2 off while asleep; 10 kOhm is plenty} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=CWPDB model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l13 lab=PDB}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l14 lab=VSS}
T {PDB route to every block} 830 -110 0 0 0.2 0.2 {}
