v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transimpedance MOS-C band-pass core with its common-gate input} 0 -500 0 0 0.5 0.5 {}
T {M1 to M4, C1 and C2 form the core of Fig. 1d of Cevik et al., "Transimpedance type MOS-C bandpass analog filter core circuits"} 0 -460 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=IIN}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=N4}
C {devices/ipin.sym} 0 -280 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 0 -220 0 0 {name=p7 lab=PD}
C {devices/ipin.sym} 0 -190 0 0 {name=p8 lab=PDB}
C {devices/iopin.sym} 0 -160 0 0 {name=p9 lab=n1}
C {devices/iopin.sym} 0 -130 0 0 {name=p10 lab=n2}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=x}
C {devices/iopin.sym} 0 -70 0 0 {name=p12 lab=vbnqf}
C {devices/iopin.sym} 0 -40 0 0 {name=p13 lab=vbpqf}
C {devices/iopin.sym} 0 -10 0 0 {name=p14 lab=vbp2f}
C {devices/iopin.sym} 0 20 0 0 {name=p15 lab=vbp3}
C {devices/ipin.sym} 0 50 0 0 {name=p16 lab=VBNC}
C {devices/ipin.sym} 0 80 0 0 {name=p17 lab=IREF}
C {devices/ipin.sym} 0 110 0 0 {name=p18 lab=TRIM0}
C {devices/ipin.sym} 0 140 0 0 {name=p19 lab=TRIM1}
C {devices/ipin.sym} 0 170 0 0 {name=p20 lab=TRIM2}
C {devices/ipin.sym} 0 200 0 0 {name=p21 lab=TRIM3}
C {devices/iopin.sym} 0 230 0 0 {name=p22 lab=vbnqs}

T {Biquad} 200 -100 0 0 0.3 0.3 {}
T {As built, f0 and Q come from gm1 and gm2 against C1 and C2 (Eq. 3 of the first reference) with the pole of M3: gm3 is about 0.81 of 2 pi f0 C1,
so N4 follows n2 with a gain of 0.59 and 47 degrees of lag at f0. At tt and code 5 (schematic) this puts f0 at 1.000 MHz, 28 % below the 1.39 MHz of Eq. 3
with gm1 of 34 uS, gm2 of 4.7 uS, C1 of 1.73 pF and C2 of 1.21 pF, and Q at 3.32 against 3.23. The trim sets f0 through every gm at once;
Q holds through the ratios C1/C2 and gm1/gm2, with M1 at a sixth of the common-gate current plus the current of M3.} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M1 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l101 lab=n3}
C {devices/lab_pin.sym} 230 0 0 0 {name=l102 lab=n2}
C {devices/lab_pin.sym} 270 30 0 1 {name=l103 lab=n1}
C {devices/lab_pin.sym} 270 0 0 1 {name=l104 lab=n1}
T {gm1 near 33 uS in weak inversion sets Q with C1/C2; wide, so VGS1 leaves VDS3; own p-well at n1} 300 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=M2 l=3u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 1 {name=l105 lab=n2}
C {devices/lab_pin.sym} 230 200 0 0 {name=l106 lab=N4}
C {devices/lab_pin.sym} 270 230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 270 200 0 1 {name=l108 lab=VSS}
T {gm2 near 5 uS: peak 1/gm2, its noise is the largest; moderate inversion keeps N4 above the sink's knee} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M3 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 1 {name=l109 lab=n1}
C {devices/lab_pin.sym} 230 400 0 0 {name=l110 lab=n2}
C {devices/lab_pin.sym} 270 430 0 1 {name=l111 lab=N4}
C {devices/lab_pin.sym} 270 400 0 1 {name=l112 lab=VSS}
T {narrow: VGS3 must exceed VGS1 by VDSAT3; body effect helps; gm3 keeps its pole above f0} 300 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 600 0 0 {name=M4 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 230 600 0 0 {name=l114 lab=n2}
C {devices/lab_pin.sym} 270 630 0 1 {name=l115 lab=x}
C {devices/lab_pin.sym} 270 600 0 1 {name=l116 lab=x}
T {wide follower: x tracks n2 within 1/gm4, far above 10 gds1} 300 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 800 0 0 {name=MSHIFT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 770 0 1 {name=l117 lab=n3}
C {devices/lab_pin.sym} 230 800 0 0 {name=l118 lab=n3}
C {devices/lab_pin.sym} 270 830 0 1 {name=l119 lab=x}
C {devices/lab_pin.sym} 270 800 0 1 {name=l120 lab=x}
T {level shift: four and a half times the density of M4, so n3 sits above n2 by a PTAT step that M1 needs at ff and 85 C, where it carries the most} 300 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=10.1u l=10.1u m=10 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l121 lab=N4}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l122 lab=VSS}
T {1.7 pF as 10 units of 0.17 pF: C1 = Q gm2 / w0} 1030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=C2 model=cap_cmim w=10.1u l=10.1u m=7 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l123 lab=n2}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l124 lab=n1}
T {1.2 pF as 7 units, plus Cgs1: C2 = gm1 / (Q w0); bottom plate on n1} 1030 190 0 0 0.2 0.2 {}

T {Input stage} 6100 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 0 0 0 {name=MCG l=4u w=3.3u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6170 -30 0 1 {name=l2001 lab=n1}
C {devices/lab_pin.sym} 6130 0 0 0 {name=l2002 lab=vcg}
C {devices/lab_pin.sym} 6170 30 0 1 {name=l2003 lab=IIN}
C {devices/lab_pin.sym} 6170 0 0 1 {name=l2004 lab=VSS}
T {common gate, 11 base units of 3.3u/4u; with the bit units beside it, it runs at one density at every code, so its gate-source voltage does not follow the code} 6200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6650 0 0 0 {name=MCGB0 l=4u w=3.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6670 -30 0 1 {name=l2005 lab=n1}
C {devices/lab_pin.sym} 6630 0 0 0 {name=l2006 lab=vcg}
C {devices/lab_pin.sym} 6670 30 0 1 {name=l2007 lab=cgs0}
C {devices/lab_pin.sym} 6670 0 0 1 {name=l2008 lab=VSS}
T {1 common-gate unit of code bit 0} 6700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6650 200 0 0 {name=MSWC0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6670 170 0 1 {name=l2009 lab=cgs0}
C {devices/lab_pin.sym} 6630 200 0 0 {name=l2010 lab=TRIM0}
C {devices/lab_pin.sym} 6670 230 0 1 {name=l2011 lab=IIN}
C {devices/lab_pin.sym} 6670 200 0 1 {name=l2012 lab=VSS}
T {thick-oxide switch in the source, 2u/0.45u a unit as MSWS: a thin unit drew some 0.9 nA of gate current from its trim pin at ff and 85 C, 14 nA at code 15 while asleep. Its leakage when off only shifts current between units} 6700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7150 0 0 0 {name=MCGB1 l=4u w=3.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7170 -30 0 1 {name=l2013 lab=n1}
C {devices/lab_pin.sym} 7130 0 0 0 {name=l2014 lab=vcg}
C {devices/lab_pin.sym} 7170 30 0 1 {name=l2015 lab=cgs1}
C {devices/lab_pin.sym} 7170 0 0 1 {name=l2016 lab=VSS}
T {2 common-gate units of code bit 1} 7200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7150 200 0 0 {name=MSWC1 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7170 170 0 1 {name=l2017 lab=cgs1}
C {devices/lab_pin.sym} 7130 200 0 0 {name=l2018 lab=TRIM1}
C {devices/lab_pin.sym} 7170 230 0 1 {name=l2019 lab=IIN}
C {devices/lab_pin.sym} 7170 200 0 1 {name=l2020 lab=VSS}
T {as MSWC0} 7200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7650 0 0 0 {name=MCGB2 l=4u w=3.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7670 -30 0 1 {name=l2021 lab=n1}
C {devices/lab_pin.sym} 7630 0 0 0 {name=l2022 lab=vcg}
C {devices/lab_pin.sym} 7670 30 0 1 {name=l2023 lab=cgs2}
C {devices/lab_pin.sym} 7670 0 0 1 {name=l2024 lab=VSS}
T {4 common-gate units of code bit 2} 7700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7650 200 0 0 {name=MSWC2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7670 170 0 1 {name=l2025 lab=cgs2}
C {devices/lab_pin.sym} 7630 200 0 0 {name=l2026 lab=TRIM2}
C {devices/lab_pin.sym} 7670 230 0 1 {name=l2027 lab=IIN}
C {devices/lab_pin.sym} 7670 200 0 1 {name=l2028 lab=VSS}
T {as MSWC0} 7700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8150 0 0 0 {name=MCGB3 l=4u w=3.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 8170 -30 0 1 {name=l2029 lab=n1}
C {devices/lab_pin.sym} 8130 0 0 0 {name=l2030 lab=vcg}
C {devices/lab_pin.sym} 8170 30 0 1 {name=l2031 lab=cgs3}
C {devices/lab_pin.sym} 8170 0 0 1 {name=l2032 lab=VSS}
T {8 common-gate units of code bit 3} 8200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8150 200 0 0 {name=MSWC3 l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 8170 170 0 1 {name=l2033 lab=cgs3}
C {devices/lab_pin.sym} 8130 200 0 0 {name=l2034 lab=TRIM3}
C {devices/lab_pin.sym} 8170 230 0 1 {name=l2035 lab=IIN}
C {devices/lab_pin.sym} 8170 200 0 1 {name=l2036 lab=VSS}
T {as MSWC0} 8200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6150 400 0 0 {name=MSINKIN l=8u w=0.25u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6170 370 0 1 {name=l2037 lab=IIN}
C {devices/lab_pin.sym} 6130 400 0 0 {name=l2038 lab=vbnqf}
C {devices/lab_pin.sym} 6170 430 0 1 {name=l2039 lab=sks}
C {devices/lab_pin.sym} 6170 400 0 1 {name=l2040 lab=VSS}
T {input sink, 11 base units of 0.25u/8u in strong inversion, each at 1.5 trim units; its noise reaches the input one to one} 6200 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6150 600 0 0 {name=MSWS l=0.45u w=2u ng=1 m=11 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6170 570 0 1 {name=l2041 lab=sks}
C {devices/lab_pin.sym} 6130 600 0 0 {name=l2042 lab=PDB}
C {devices/lab_pin.sym} 6170 630 0 1 {name=l2043 lab=skc}
C {devices/lab_pin.sym} 6170 600 0 1 {name=l2044 lab=VSS}
T {always on while running, so the base units see the same two switches as the bit units} 6200 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6150 800 0 0 {name=MCUTIN l=0.45u w=2u ng=1 m=11 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6170 770 0 1 {name=l2045 lab=skc}
C {devices/lab_pin.sym} 6130 800 0 0 {name=l2046 lab=PDB}
C {devices/lab_pin.sym} 6170 830 0 1 {name=l2047 lab=VSS}
C {devices/lab_pin.sym} 6170 800 0 1 {name=l2048 lab=VSS}
T {cuts the input sink at its far node, so IIN is left undriven and its DC block keeps its charge. One cut a group, since a shared cut's drop would follow the code} 6200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6650 400 0 0 {name=MSINKB0 l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6670 370 0 1 {name=l2049 lab=IIN}
C {devices/lab_pin.sym} 6630 400 0 0 {name=l2050 lab=vbnqf}
C {devices/lab_pin.sym} 6670 430 0 1 {name=l2051 lab=sks0}
C {devices/lab_pin.sym} 6670 400 0 1 {name=l2052 lab=VSS}
T {1 sink unit of code bit 0} 6700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6650 600 0 0 {name=MSWS0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6670 570 0 1 {name=l2053 lab=sks0}
C {devices/lab_pin.sym} 6630 600 0 0 {name=l2054 lab=TRIM0}
C {devices/lab_pin.sym} 6670 630 0 1 {name=l2055 lab=skc0}
C {devices/lab_pin.sym} 6670 600 0 1 {name=l2056 lab=VSS}
T {thick oxide, so an off bit leaks no current into the sink at 85 C} 6700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6650 800 0 0 {name=MCUTB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 6670 770 0 1 {name=l2057 lab=skc0}
C {devices/lab_pin.sym} 6630 800 0 0 {name=l2058 lab=PDB}
C {devices/lab_pin.sym} 6670 830 0 1 {name=l2059 lab=VSS}
C {devices/lab_pin.sym} 6670 800 0 1 {name=l2060 lab=VSS}
T {as MCUTIN} 6700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7150 400 0 0 {name=MSINKB1 l=8u w=0.25u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7170 370 0 1 {name=l2061 lab=IIN}
C {devices/lab_pin.sym} 7130 400 0 0 {name=l2062 lab=vbnqf}
C {devices/lab_pin.sym} 7170 430 0 1 {name=l2063 lab=sks1}
C {devices/lab_pin.sym} 7170 400 0 1 {name=l2064 lab=VSS}
T {2 sink units of code bit 1} 7200 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7150 600 0 0 {name=MSWS1 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7170 570 0 1 {name=l2065 lab=sks1}
C {devices/lab_pin.sym} 7130 600 0 0 {name=l2066 lab=TRIM1}
C {devices/lab_pin.sym} 7170 630 0 1 {name=l2067 lab=skc1}
C {devices/lab_pin.sym} 7170 600 0 1 {name=l2068 lab=VSS}
T {as MSWS0} 7200 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7150 800 0 0 {name=MCUTB1 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7170 770 0 1 {name=l2069 lab=skc1}
C {devices/lab_pin.sym} 7130 800 0 0 {name=l2070 lab=PDB}
C {devices/lab_pin.sym} 7170 830 0 1 {name=l2071 lab=VSS}
C {devices/lab_pin.sym} 7170 800 0 1 {name=l2072 lab=VSS}
T {as MCUTB0} 7200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7650 400 0 0 {name=MSINKB2 l=8u w=0.25u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7670 370 0 1 {name=l2073 lab=IIN}
C {devices/lab_pin.sym} 7630 400 0 0 {name=l2074 lab=vbnqf}
C {devices/lab_pin.sym} 7670 430 0 1 {name=l2075 lab=sks2}
C {devices/lab_pin.sym} 7670 400 0 1 {name=l2076 lab=VSS}
T {4 sink units of code bit 2} 7700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7650 600 0 0 {name=MSWS2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7670 570 0 1 {name=l2077 lab=sks2}
C {devices/lab_pin.sym} 7630 600 0 0 {name=l2078 lab=TRIM2}
C {devices/lab_pin.sym} 7670 630 0 1 {name=l2079 lab=skc2}
C {devices/lab_pin.sym} 7670 600 0 1 {name=l2080 lab=VSS}
T {as MSWS0} 7700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7650 800 0 0 {name=MCUTB2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 7670 770 0 1 {name=l2081 lab=skc2}
C {devices/lab_pin.sym} 7630 800 0 0 {name=l2082 lab=PDB}
C {devices/lab_pin.sym} 7670 830 0 1 {name=l2083 lab=VSS}
C {devices/lab_pin.sym} 7670 800 0 1 {name=l2084 lab=VSS}
T {as MCUTB0} 7700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8150 400 0 0 {name=MSINKB3 l=8u w=0.25u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 8170 370 0 1 {name=l2085 lab=IIN}
C {devices/lab_pin.sym} 8130 400 0 0 {name=l2086 lab=vbnqf}
C {devices/lab_pin.sym} 8170 430 0 1 {name=l2087 lab=sks3}
C {devices/lab_pin.sym} 8170 400 0 1 {name=l2088 lab=VSS}
T {8 sink units of code bit 3} 8200 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8150 600 0 0 {name=MSWS3 l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 8170 570 0 1 {name=l2089 lab=sks3}
C {devices/lab_pin.sym} 8130 600 0 0 {name=l2090 lab=TRIM3}
C {devices/lab_pin.sym} 8170 630 0 1 {name=l2091 lab=skc3}
C {devices/lab_pin.sym} 8170 600 0 1 {name=l2092 lab=VSS}
T {as MSWS0} 8200 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8150 800 0 0 {name=MCUTB3 l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 8170 770 0 1 {name=l2093 lab=skc3}
C {devices/lab_pin.sym} 8130 800 0 0 {name=l2094 lab=PDB}
C {devices/lab_pin.sym} 8170 830 0 1 {name=l2095 lab=VSS}
C {devices/lab_pin.sym} 8170 800 0 1 {name=l2096 lab=VSS}
T {as MCUTB0} 8200 790 0 0 0.2 0.2 {}
T {Source of n1} 1600 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 400 0 0 {name=MSRC1 l=8u w=0.75u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 370 0 1 {name=l209 lab=src1x}
C {devices/lab_pin.sym} 1630 400 0 0 {name=l210 lab=vbpqf}
C {devices/lab_pin.sym} 1670 430 0 1 {name=l211 lab=n1}
C {devices/lab_pin.sym} 1670 400 0 1 {name=l212 lab=VDD}
T {five of the six MSINKIN units, so M1 carries a sixth of the common-gate current and its share no longer rests on a difference of mirrors} 1700 390 0 0 0.2 0.2 {}

T {Branch sources} 1600 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 600 0 0 {name=MSRC2 l=16u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 570 0 1 {name=l213 lab=src2x}
C {devices/lab_pin.sym} 1630 600 0 0 {name=l214 lab=vbp2f}
C {devices/lab_pin.sym} 1670 630 0 1 {name=l215 lab=n2}
C {devices/lab_pin.sym} 1670 600 0 1 {name=l216 lab=VDD}
T {0.7 of its line: low current keeps its noise and VDSAT down at 1.08 V} 1700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 800 0 0 {name=MSINK4 l=4u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 770 0 1 {name=l217 lab=N4}
C {devices/lab_pin.sym} 1630 800 0 0 {name=l218 lab=vbnf}
C {devices/lab_pin.sym} 1670 830 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1670 800 0 1 {name=l220 lab=VSS}
T {two master units carry the M3 current; its gate is filtered because its noise reaches the input one to one} 1700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 1000 0 0 {name=MSRC3 l=8u w=84u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 970 0 1 {name=l221 lab=src3x}
C {devices/lab_pin.sym} 1630 1000 0 0 {name=l222 lab=vbp3}
C {devices/lab_pin.sym} 1670 1030 0 1 {name=l223 lab=n3}
C {devices/lab_pin.sym} 1670 1000 0 1 {name=l224 lab=VDD}
T {feeds M1 and MSHIFT from its own line at low density, so its VDSAT fits under n3 at 1.08 V; a third above M1 at ss and 85 C} 1700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1200 0 0 {name=MSINKX l=4u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 1170 0 1 {name=l225 lab=x}
C {devices/lab_pin.sym} 1630 1200 0 0 {name=l226 lab=VBN}
C {devices/lab_pin.sym} 1670 1230 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 1670 1200 0 1 {name=l228 lab=VSS}
T {as many units as MSRC3, so M4 carries about the M1 current} 1700 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 1400 0 0 {name=MCLAMP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 1370 0 1 {name=l229 lab=n2}
C {devices/lab_pin.sym} 1630 1400 0 0 {name=l230 lab=PD}
C {devices/lab_pin.sym} 1670 1430 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 1670 1400 0 1 {name=l232 lab=VSS}
T {holds n2 low while asleep, so M4 cannot conduct} 1700 1390 0 0 0.2 0.2 {}

T {Quiet NMOS line} 2600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -400 0 0 {name=MLN1 l=6u w=0.5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 -430 0 1 {name=l2097 lab=VDD}
C {devices/lab_pin.sym} 2630 -400 0 0 {name=l2098 lab=IREF}
C {devices/lab_pin.sym} 2670 -370 0 1 {name=l2099 lab=lnx}
C {devices/lab_pin.sym} 2670 -400 0 1 {name=l2100 lab=VDD}
T {twelve trim units on IREF: the line carries 12 IU whatever the code, the current of eight sink units} 2700 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2650 -200 0 0 {name=MLN3 l=0.45u w=1u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 -230 0 1 {name=l2101 lab=lnx}
C {devices/lab_pin.sym} 2630 -200 0 0 {name=l2102 lab=PD}
C {devices/lab_pin.sym} 2670 -170 0 1 {name=l2103 lab=vbnqs}
C {devices/lab_pin.sym} 2670 -200 0 1 {name=l2104 lab=VDD}
T {cascode and power-down cut, one finger a unit like the trim's input cascode, so MLN1 copies IREF at the drain voltage of the trim's input units whatever the supply} 2700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 0 0 0 {name=MLNS l=0.5u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 -30 0 1 {name=l2105 lab=vbnqs}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l2106 lab=vbnqs}
C {devices/lab_pin.sym} 2670 30 0 1 {name=l2107 lab=vbnq}
C {devices/lab_pin.sym} 2670 0 0 1 {name=l2108 lab=VSS}
T {level shift for the wake precharge of vbnqf, one 7.5 um finger for each sink unit of MLN2: the precharge follower in the power-down cell is 60 times narrower on vbnqs, so it carries microamps while vbnqf is far below vbnq and a few nanoamperes at the level, within the wake window only; short, so vbnqs comes up within a microsecond of the bias} 2700 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 200 0 0 {name=MLN2 l=8u w=0.25u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 170 0 1 {name=l2109 lab=vbnq}
C {devices/lab_pin.sym} 2630 200 0 0 {name=l2110 lab=vbnq}
C {devices/lab_pin.sym} 2670 230 0 1 {name=l2111 lab=VSS}
C {devices/lab_pin.sym} 2670 200 0 1 {name=l2112 lab=VSS}
T {eight sink units, so vbnq does not follow the code. Q at ss and -40 C moves 0.054 per mV of this diode's offset (extracted, code 12), so eight units rather than two halve its share of Q's spread} 2700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2950 100 0 0 {name=RFN model=rhigh w=0.5u l=46u b=3 m=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 2950 70 0 1 {name=l313 lab=vbnq}
C {devices/lab_pin.sym} 2950 130 0 1 {name=l314 lab=vbnqf}
T {500 kOhm and 2 pF: pole near 160 kHz} 2980 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 300 0 0 {name=CFN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 270 0 1 {name=l315 lab=vbnqf}
C {devices/lab_pin.sym} 2950 330 0 1 {name=l316 lab=VSS}

T {Quiet PMOS line} 2600 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 600 0 0 {name=MLP1 l=8u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 570 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 2630 600 0 0 {name=l318 lab=vbpq}
C {devices/lab_pin.sym} 2670 630 0 1 {name=l319 lab=vbpq}
C {devices/lab_pin.sym} 2670 600 0 1 {name=l320 lab=VDD}
T {unit of MSRC1, fed a sixth of the sink} 2700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 800 0 0 {name=MLP2 l=13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 770 0 1 {name=l2301 lab=lpc}
C {devices/lab_pin.sym} 2630 800 0 0 {name=l2302 lab=VBN}
C {devices/lab_pin.sym} 2670 830 0 1 {name=l2303 lab=lpx}
C {devices/lab_pin.sym} 2670 800 0 1 {name=l2304 lab=VSS}
T {about half a VBN unit, a sixth of the sink at every code. Long, so its share falls by about 12 % from -40 to 85 C at tt: M1 then gains current as it warms and holds f0 against the fall of gm/Id in M2. Longer still pulls f0 down at ss and -40 C} 2700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1000 0 0 {name=MLP3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 970 0 1 {name=l325 lab=lpx}
C {devices/lab_pin.sym} 2630 1000 0 0 {name=l326 lab=PDB}
C {devices/lab_pin.sym} 2670 1030 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 2670 1000 0 1 {name=l328 lab=VSS}
T {power-down cut, wide so its drop stays under 0.5 mV} 2700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2950 700 0 0 {name=RFP model=rhigh w=0.5u l=46u b=3 m=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 2950 670 0 1 {name=l329 lab=vbpq}
C {devices/lab_pin.sym} 2950 730 0 1 {name=l330 lab=vbpqf}
C {sg13g2_pr/cap_cmim.sym} 2950 900 0 0 {name=CFP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 870 0 1 {name=l331 lab=vbpqf}
C {devices/lab_pin.sym} 2950 930 0 1 {name=l332 lab=VDD}

T {Line of the n2 source} 2600 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 1200 0 0 {name=ML21 l=16u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1170 0 1 {name=l333 lab=VDD}
C {devices/lab_pin.sym} 2630 1200 0 0 {name=l334 lab=vbp2}
C {devices/lab_pin.sym} 2670 1230 0 1 {name=l335 lab=vbp2}
C {devices/lab_pin.sym} 2670 1200 0 1 {name=l336 lab=VDD}
T {low density, so MSRC2 stays saturated at 1.08 V and -40 C} 2700 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1400 0 0 {name=ML22 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1370 0 1 {name=l337 lab=l2c}
C {devices/lab_pin.sym} 2630 1400 0 0 {name=l338 lab=VBN}
C {devices/lab_pin.sym} 2670 1430 0 1 {name=l339 lab=l2x}
C {devices/lab_pin.sym} 2670 1400 0 1 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2650 1600 0 0 {name=ML23 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2670 1570 0 1 {name=l341 lab=l2x}
C {devices/lab_pin.sym} 2630 1600 0 0 {name=l342 lab=PDB}
C {devices/lab_pin.sym} 2670 1630 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 2670 1600 0 1 {name=l344 lab=VSS}
T {power-down cut} 2700 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 1300 0 0 {name=ML22C l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2370 1270 0 1 {name=l349 lab=vbp2}
C {devices/lab_pin.sym} 2330 1300 0 0 {name=l350 lab=VBNC}
C {devices/lab_pin.sym} 2370 1330 0 1 {name=l351 lab=l2c}
C {devices/lab_pin.sym} 2370 1300 0 1 {name=l352 lab=VSS}
T {cascode at the density of the trim's MCAS_REF, so ML22 sits at the VDS of the VBN master and its current no longer follows VDD} 2000 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2950 1300 0 0 {name=RF2 model=rhigh w=0.5u l=46u b=3 m=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 2950 1270 0 1 {name=l345 lab=vbp2}
C {devices/lab_pin.sym} 2950 1330 0 1 {name=l346 lab=vbp2f}
T {its noise is amplified like that of M2} 2980 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 1500 0 0 {name=CF2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 1470 0 1 {name=l347 lab=vbp2f}
C {devices/lab_pin.sym} 2950 1530 0 1 {name=l348 lab=VDD}

T {Common-gate bias} 3600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -400 0 0 {name=MLC1 l=6u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 -430 0 1 {name=l2249 lab=VDD}
C {devices/lab_pin.sym} 3630 -400 0 0 {name=l2250 lab=IREF}
C {devices/lab_pin.sym} 3670 -370 0 1 {name=l2251 lab=lcy}
C {devices/lab_pin.sym} 3670 -400 0 1 {name=l2252 lab=VDD}
T {three trim units on IREF, as MLN1} 3700 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3650 -200 0 0 {name=MLC5 l=0.45u w=1u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 -230 0 1 {name=l2253 lab=lcy}
C {devices/lab_pin.sym} 3630 -200 0 0 {name=l2254 lab=PD}
C {devices/lab_pin.sym} 3670 -170 0 1 {name=l2255 lab=vcgd}
C {devices/lab_pin.sym} 3670 -200 0 1 {name=l2256 lab=VDD}
T {cascode and power-down cut, as MLN3} 3700 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 200 0 0 {name=MLCK1 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4170 170 0 1 {name=l2401 lab=vcgd}
C {devices/lab_pin.sym} 4130 200 0 0 {name=l2402 lab=VBN}
C {devices/lab_pin.sym} 4170 230 0 1 {name=l2403 lab=ck1}
C {devices/lab_pin.sym} 4170 200 0 1 {name=l2404 lab=VSS}
T {four units in series, 0.15u/100u in all: takes a sliver of the replica current that grows with the code: MCG's drain at n1 rises with the code and would lift IIN by 2 to 4 mV from code 0 to 15} 4200 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 400 0 0 {name=MLCK2 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4170 370 0 1 {name=l2411 lab=ck1}
C {devices/lab_pin.sym} 4130 400 0 0 {name=l2412 lab=VBN}
C {devices/lab_pin.sym} 4170 430 0 1 {name=l2413 lab=ck2}
C {devices/lab_pin.sym} 4170 400 0 1 {name=l2414 lab=VSS}
T {series unit, as MLCK1} 4200 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 600 0 0 {name=MLCK3 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4170 570 0 1 {name=l2421 lab=ck2}
C {devices/lab_pin.sym} 4130 600 0 0 {name=l2422 lab=VBN}
C {devices/lab_pin.sym} 4170 630 0 1 {name=l2423 lab=ck3}
C {devices/lab_pin.sym} 4170 600 0 1 {name=l2424 lab=VSS}
T {series unit, as MLCK1} 4200 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4150 800 0 0 {name=MLCK4 l=25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4170 770 0 1 {name=l2431 lab=ck3}
C {devices/lab_pin.sym} 4130 800 0 0 {name=l2432 lab=VBN}
C {devices/lab_pin.sym} 4170 830 0 1 {name=l2433 lab=VSS}
C {devices/lab_pin.sym} 4170 800 0 1 {name=l2434 lab=VSS}
T {series unit, as MLCK1} 4200 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 400 0 0 {name=MLC3 l=8u w=0.25u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 370 0 1 {name=l2261 lab=rep}
C {devices/lab_pin.sym} 3630 400 0 0 {name=l2262 lab=vbnq}
C {devices/lab_pin.sym} 3670 430 0 1 {name=l2263 lab=lcx}
C {devices/lab_pin.sym} 3670 400 0 1 {name=l2264 lab=VSS}
T {4 sink units at the current of two: triode below the sink's knee} 3700 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 200 0 0 {name=MLC2 l=8u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 170 0 1 {name=l405 lab=vcgd}
C {devices/lab_pin.sym} 3630 200 0 0 {name=l406 lab=vcgd}
C {devices/lab_pin.sym} 3670 230 0 1 {name=l407 lab=rep}
C {devices/lab_pin.sym} 3670 200 0 1 {name=l408 lab=VSS}
T {replica of one MCG unit at 22 times its density: IIN lands above the knee of MSINKIN} 3700 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3650 600 0 0 {name=MLC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3670 570 0 1 {name=l413 lab=lcx}
C {devices/lab_pin.sym} 3630 600 0 0 {name=l414 lab=PDB}
C {devices/lab_pin.sym} 3670 630 0 1 {name=l415 lab=VSS}
C {devices/lab_pin.sym} 3670 600 0 1 {name=l416 lab=VSS}
T {power-down cut} 3700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3950 100 0 0 {name=RFC model=rhigh w=0.5u l=46u b=3 m=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 3950 70 0 1 {name=l417 lab=vcgd}
C {devices/lab_pin.sym} 3950 130 0 1 {name=l418 lab=vcg}
C {sg13g2_pr/cap_cmim.sym} 3950 300 0 0 {name=CFC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3950 270 0 1 {name=l419 lab=vcg}
C {devices/lab_pin.sym} 3950 330 0 1 {name=l420 lab=VSS}


C {sg13g2_pr/sg13_hv_pmos.sym} 1350 400 0 0 {name=MCUT1 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 370 0 1 {name=l701 lab=VDD}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l702 lab=PD}
C {devices/lab_pin.sym} 1370 430 0 1 {name=l703 lab=src1x}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l704 lab=VDD}
T {cut of MSRC1, since its gate line is held while asleep; as wide as MCUTIN} 1100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 600 0 0 {name=MCUT2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 1 {name=l705 lab=VDD}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l706 lab=PD}
C {devices/lab_pin.sym} 1370 630 0 1 {name=l707 lab=src2x}
C {devices/lab_pin.sym} 1370 600 0 1 {name=l708 lab=VDD}
T {cut of MSRC2; wide, so it takes under 1 mV of the tight headroom at n2} 1100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 1000 0 0 {name=MCUT3 l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 970 0 1 {name=l709 lab=VDD}
C {devices/lab_pin.sym} 1330 1000 0 0 {name=l710 lab=PD}
C {devices/lab_pin.sym} 1370 1030 0 1 {name=l711 lab=src3x}
C {devices/lab_pin.sym} 1370 1000 0 1 {name=l712 lab=VDD}
T {cut of MSRC3, whose held gate line stays on in power-down; wide for a few mV at 1.4 uA} 1100 1050 0 0 0.2 0.2 {}
T {Filtered VBN for MSINK4} 2600 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2950 1800 0 0 {name=RF4 model=rhigh w=0.5u l=46u b=3 m=1 body=VSS spiceprefix=X}
C {devices/lab_pin.sym} 2950 1770 0 1 {name=l801 lab=VBN}
C {devices/lab_pin.sym} 2950 1830 0 1 {name=l802 lab=vbnf}
T {the bias and trim lines carry their own noise; 160 kHz as the other lines} 2980 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2950 2000 0 0 {name=CF4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 1970 0 1 {name=l803 lab=vbnf}
C {devices/lab_pin.sym} 2950 2030 0 1 {name=l804 lab=VSS}
T {Line of the n3 source} 4800 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4850 0 0 0 {name=ML31 l=8u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4870 -30 0 1 {name=l901 lab=VDD}
C {devices/lab_pin.sym} 4830 0 0 0 {name=l902 lab=vbp3}
C {devices/lab_pin.sym} 4870 30 0 1 {name=l903 lab=vbp3}
C {devices/lab_pin.sym} 4870 0 0 1 {name=l904 lab=VDD}
T {two MSRC3 fingers, at a fifth of the n2 line's density, so MSRC3 sits near weak inversion; unfiltered, since n3 is a diode node} 4900 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 200 0 0 {name=ML32 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4870 170 0 1 {name=l905 lab=l3c}
C {devices/lab_pin.sym} 4830 200 0 0 {name=l906 lab=VBN}
C {devices/lab_pin.sym} 4870 230 0 1 {name=l907 lab=l3x}
C {devices/lab_pin.sym} 4870 200 0 1 {name=l908 lab=VSS}
T {one VBN unit} 4900 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5250 200 0 0 {name=ML32C l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5270 170 0 1 {name=l917 lab=vbp3}
C {devices/lab_pin.sym} 5230 200 0 0 {name=l918 lab=VBNC}
C {devices/lab_pin.sym} 5270 230 0 1 {name=l919 lab=l3c}
C {devices/lab_pin.sym} 5270 200 0 1 {name=l920 lab=VSS}
T {cascode, as ML22C} 5300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4850 400 0 0 {name=ML33 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4870 370 0 1 {name=l909 lab=l3x}
C {devices/lab_pin.sym} 4830 400 0 0 {name=l910 lab=PDB}
C {devices/lab_pin.sym} 4870 430 0 1 {name=l911 lab=VSS}
C {devices/lab_pin.sym} 4870 400 0 1 {name=l912 lab=VSS}
T {power-down cut} 4900 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4850 700 0 0 {name=MLPC l=4u w=19.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4870 670 0 1 {name=l2265 lab=vbpq}
C {devices/lab_pin.sym} 4830 700 0 0 {name=l2266 lab=vcg}
C {devices/lab_pin.sym} 4870 730 0 1 {name=l2267 lab=lpc}
C {devices/lab_pin.sym} 4870 700 0 1 {name=l2268 lab=VSS}
T {cascode of MLP2 on vcg, so the n1 source line does not follow VDD through the drain of MLP2; wide, so MLP2 keeps 60 mV above its knee at -40 C} 4900 690 0 0 0.2 0.2 {}
