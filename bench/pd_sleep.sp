* Buglif power-down cell alone: its own supply current asleep
vsupply vdd 0 {vdd}
xpd vdd 0 pd pdb n2 vbp vbnqf iin vbn vbpqf vbp2f vbp3 vbnqs buglif_pd

* asleep, PD through 1 kOhm
rpd vdd pd 1k

* lines as the other blocks hold them asleep: VBP and VBN clamped, n2 clamped, the core's level shift at VSS, the filtered lines at their long-sleep levels
vvbp vbp 0 {vdd}
vvbn vbn 0 0
vn2 n2 0 0
vvbnqf vbnqf 0 0
vvbnqs vbnqs 0 0
vvbpqf vbpqf 0 {vdd - 0.4}
vvbp2f vbp2f 0 {vdd - 0.4}
vvbp3 vbp3 0 {vdd - 0.4}

* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF, which the keeper holds
rsource iin block 50k
cblock block 0 1n
csource iin 0 0.5p

.nodeset v(iin)=0.25 v(block)=0.25

.control
set num_threads=1
op
let ipd_na = -i(vsupply) * 1e9
print ipd_na
print v(iin) v(pdb)
.endc
.end
