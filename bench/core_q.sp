* Buglif core alone: Q with ideal line currents
vsupply vdd 0 {vdd}
xcore vdd 0 iin n4 vbn pd pdb n1 n2 x vbnqf vbpqf vbp2f vbp3 vbnc iref trim0 trim1 trim2 trim3 vbnqs buglif_core

* isolated p-wells of M1 and of M4 with MSHIFT, as drawn
xw1 n1 vdd 0 isolbox l=18.56u w=12.2u
xw4 x vdd 0 isolbox l=36.88u w=16.2u

* line masters of four trim diode units each, fed the code 7 current at tt
* the base share, 11 of 18 parts, runs through the cascode diode as in the trim mirror
ivbnc vdd vbnc 1.1u
ivbn vdd vbn 0.7u
xmcas vbnc vbnc vbn 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=22
xmn1 vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=4

* reference of the keeper: the bias current into the trim's input diode of ten units
iiref iref 0 0.5u
xmi iref iref vdd vdd sg13_lv_pmos w=0.5u l=6u ng=1 m=10

* code 7
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* running, with the power-down pins idle
vpd pd 0 0
vpdb pdb 0 {vdd}

* mixer: Norton source of 50 kOhm and 0.5 pF, DC returned through 1 nF
iac 0 iin dc 0 ac 1
rsource iin block 50k
cblock block 0 1n
csource iin 0 0.5p

* route to the buffer and its gate
cn4 n4 0 15f

* start the core near its working state, away from the dead solution with n2 high
.nodeset v(n1)=0.55 v(n2)=0.75 v(xcore.n3)=0.8 v(n4)=0.3 v(x)=0.62

.options sparse
.control
set wr_singlescale
set wr_vecnames
op
print v(n1) v(n2) v(n4) v(x) v(iin)
ac dec 80 100k 10meg
wrdata core_q.dat mag(v(n4))
.endc
.end
