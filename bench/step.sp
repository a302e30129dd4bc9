* Buglif stability: ringing after an input current step
.include ../spice/buglif.spice

vsupply vdd 0 {vdd}
xdut vdd 0 iin out pd trim0 trim1 trim2 trim3 buglif

* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF
istep 0 iin dc 0 pwl(0 0 5u 0 5.001u 100n)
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
vpd pd_drive 0 0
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
set wr_singlescale
set wr_vecnames
op
tran 10n 35u 0 10n
wrdata step.dat v(out)
.endc
.end
