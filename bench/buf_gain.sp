* Buglif buffer alone: gain from N4 to OUT into the ADC input
vsupply vdd 0 {vdd}
xbuf vdd 0 n4 out vbp pd buglif_buf

* line master of four trim diode units, fed the code 7 current at tt
ivbp vbp 0 1.8u
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=4

* running
vpd pd 0 0

* N4 at its working level at tt, through the route from the core
vn4 n4_drive 0 dc 0.3 ac 1
rn4 n4_drive n4 1k
cn4 n4 0 15f

* ADC input
cload out 0 0.5p

.control
set num_threads=1
op
print v(out)
ac dec 20 100k 10meg
meas ac gain find vm(out) at=1meg
meas ac phase_rad find vp(out) at=1meg
let phase_deg = phase_rad * 180 / pi
print phase_deg
.endc
.end
