* Buglif bias alone: reference current into the trim mirror's input
vsupply vdd 0 pwl(0 0 100u {vdd})
xbias vdd 0 pd pdb iref buglif_bias

* running, power-down pins through 1 kOhm, PDB on the ramping supply
rpd 0 pd 1k
rpdb vdd pdb 1k

* trim mirror input: five 0.5u/6u units as a diode behind the power-down cascode
vsense iref load 0
xcascode load 0 input_drain vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=5
xinput input_drain load vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 m=5

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 50n 300u uic
meas tran sense_late find i(vsense) at=300u
meas tran sense_early find i(vsense) at=250u
let iref_ua = -sense_late * 1e6
let drift_pct = 100 * (sense_late / sense_early - 1)
print iref_ua
print drift_pct
.endc
.end
