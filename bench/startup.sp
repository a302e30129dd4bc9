* Buglif bias start-up: a 100 us supply ramp, then a power-down and a wake
.include ../spice/buglif.spice

vsupply vdd 0 pwl(0 0 100u {vdd})
xdut vdd 0 iin out pd trim0 trim1 trim2 trim3 buglif

* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF
rsource iin block 50k
cblock block 0 1n
csource iin 0 0.5p
cload out 0 0.5p

* code 6 through 1 kOhm, from the rail
rtrim0 0 trim0 1k
rtrim1 vdd trim1 1k
rtrim2 vdd trim2 1k
rtrim3 0 trim3 1k

* PD high from 150 us to 250 us
vpd pd_drive 0 pwl(0 0 150u 0 150.001u {vdd} 250u {vdd} 250.001u 0)
rpd pd_drive pd 1k

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 20n 300u uic
* the bias current is read as the drop across its rppd, which carries the second branch
let bias_mv = (v(xdut.xbias.rtop) - v(xdut.xbias.foot2)) * 1000
wrdata startup.dat bias_mv
.endc
.end
