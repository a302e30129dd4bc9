* Buglif trim mirror alone: current at code 15 over code 0
vsupply vdd 0 {vdd}
xdut vdd 0 pd pdb iref trim0 trim1 trim2 trim3 vbn vbp vbnc buglif_trim

* reference current: the bias sinks 0.50 uA from IREF at tt (schematic, the bias into the trim alone)
iref iref 0 0.5u

* running, power-down pins through 1 kOhm
vpd pd_drive 0 0
rpd pd_drive pd 1k
vpdb pdb_drive 0 {vdd}
rpdb pdb_drive pdb 1k

* all four trim pins from one source through 1 kOhm, swept from code 0 to code 15
vcode code 0 0
rtrim0 code trim0 1k
rtrim1 code trim1 1k
rtrim2 code trim2 1k
rtrim3 code trim3 1k

* next stages, drains held at mid-supply
vmid mid 0 {vdd / 2}
vsource_sense mid source_drain 0
vsink_sense sink_drain mid 0
* four 1u/4u units on VBP
xsource source_drain vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=4
* 1u/4u m=4, the unit and count of MSINKX in the core
xsink sink_drain vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=4

.dc vcode 0 {vdd} {vdd}
.control
set num_threads=1
run
let source_ua = -i(vsource_sense) * 1e6
let sink_ua = i(vsink_sense) * 1e6
let code0_ua = source_ua[0]
let code15_ua = source_ua[1]
let ratio = source_ua[1] / source_ua[0]
let sink_ratio = sink_ua[1] / sink_ua[0]
print code0_ua
print code15_ua
print ratio
print sink_ratio
.endc
.end
