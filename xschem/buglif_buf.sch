v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer: PMOS source follower into the ADC} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=N4}
C {devices/opin.sym} 0 -110 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 0 -80 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} 0 -50 0 0 {name=p6 lab=PD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MCUT l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
T {series cut: the source alone would leak} 350 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=MSRC l=4u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l5 lab=top}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l8 lab=VDD}
T {2 units of the VBP master, 0.85 uA at code 6} 350 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MFOL l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 280 100 0 0 {name=l10 lab=N4}
C {devices/lab_pin.sym} 320 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l12 lab=OUT}
T {weak inversion for 26 uS: pole near 8 MHz into 0.5 pF; body at source} 350 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MHOLD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 620 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l16 lab=VSS}
T {holds OUT at VSS while asleep} 650 90 0 0 0.2 0.2 {}
