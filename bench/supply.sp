* Buglif supply current: active at code 15, then power-down
.include ../spice/buglif.spice

vsupply vdd 0 {vdd}
xdut vdd 0 iin out pd trim0 trim1 trim2 trim3 buglif

* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF
rsource iin block 50k
cblock block 0 1n
csource iin 0 0.5p
cload out 0 0.5p

* code 15 through 1 kOhm
rtrim0 vdd trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 vdd trim3 1k

* PD rises at 20 us
vpd pd_drive 0 pwl(0 0 20u 0 20.001u {vdd})
rpd pd_drive pd 1k

* start the core and the input near their working state, away from the dead solution with n2 high and IIN low
.nodeset v(xdut.n1)=0.55 v(xdut.n2)=0.75 v(xdut.xcore.n3)=0.8 v(xdut.n4)=0.3 v(xdut.x)=0.62 v(iin)=0.25 v(block)=0.25
+ v(xdut.vbpqf)={vdd-0.63} v(xdut.vbp2f)={vdd-0.53} v(xdut.vbp3)={vdd-0.45} v(xdut.vbnqf)=0.43
+ v(xdut.xpd.hq)={vdd-0.05} v(xdut.xpd.hv2)={vdd-0.05} v(xdut.xpd.hv3)={vdd-0.05}

.options method=gear reltol=1e-4
.control
op
tran 50n 300u
meas tran active avg i(vsupply) from=10u to=20u
meas tran asleep avg i(vsupply) from=250u to=300u
let idd_ua = -active * 1e6
let ipd_na = -asleep * 1e9
print idd_ua
print ipd_na
.endc
.end
