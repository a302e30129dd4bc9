* Buglif function: a 100 nA tone at the filter's own f0 after a wake from power-down
.include ../spice/buglif.spice

vsupply vdd 0 {vdd}
xdut vdd 0 iin out pd trim0 trim1 trim2 trim3 buglif

* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF
itone 0 iin dc 0 ac 1 sin(0 100n 1meg)
rsource iin block 50k
cblock block 0 1n
csource iin 0 0.5p
cload out 0 0.5p

* code 6 through 1 kOhm
vtrim0 trim0_drive 0 0
vtrim1 trim1_drive 0 {vdd}
vtrim2 trim2_drive 0 {vdd}
vtrim3 trim3_drive 0 0
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* settle active, power down for 100 us, wake at 102 us
vpd pd_drive 0 pulse(0 {vdd} 2u 1n 1n 100u 1)
rpd pd_drive pd 1k

* start the core and the input near their working state, away from the dead solution with n2 high and IIN low
.nodeset v(xdut.n1)=0.55 v(xdut.n2)=0.75 v(xdut.xcore.n3)=0.8 v(xdut.n4)=0.3 v(xdut.x)=0.62 v(iin)=0.25 v(block)=0.25
+ v(xdut.vbpqf)={vdd-0.63} v(xdut.vbp2f)={vdd-0.53} v(xdut.vbp3)={vdd-0.45} v(xdut.vbnqf)=0.43
+ v(xdut.xpd.hq)={vdd-0.05} v(xdut.xpd.hv2)={vdd-0.05} v(xdut.xpd.hv3)={vdd-0.05}

.options method=gear reltol=1e-4

* Newton fails at slow from these guesses, and ngspice's transient operating point stops after 10 us by
* default, with the 1 nF block still far below its level; run it for 3 ms so the block reaches its level
.control
optran 1 1 1 1u 3m 0
op
ac dec 80 100k 10meg
let gain = mag(v(out))
meas ac peak max gain
let edge = peak * 0.98
meas ac below when gain=edge rise=1
meas ac above when gain=edge fall=last
let tone_hz = sqrt(below * above)
let tone_mhz = tone_hz / 1e6
print tone_mhz
alter @itone[sin] = [ 0 100n $&tone_hz ]
tran 20n 140u 0 20n
meas tran swing pp v(out) from=125u to=140u
let tone_mv = swing / 2 * 1000
print tone_mv
.endc
.end
