* Buglif top cell

.subckt buglif VDD VSS IIN OUT PD TRIM0 TRIM1 TRIM2 TRIM3
xpd VDD VSS PD PDB N2 VBP VBNQF IIN VBN VBPQF VBP2F VBP3 VBNQS buglif_pd
xbias VDD VSS PD PDB IREF buglif_bias
xtrim VDD VSS PD PDB IREF TRIM0 TRIM1 TRIM2 TRIM3 VBN VBP VBNC buglif_trim
xcore VDD VSS IIN N4 VBN PD PDB N1 N2 X VBNQF VBPQF VBP2F VBP3 VBNC IREF TRIM0 TRIM1 TRIM2 TRIM3 VBNQS buglif_core
xbuf VDD VSS N4 OUT VBP PD buglif_buf

* well diodes of the core's isolated p-wells as drawn, which the core's LVS cannot compare
xw1 N1 VDD VSS isolbox l=18.56u w=12.2u
xw4 X VDD VSS isolbox l=36.88u w=16.2u

* wire loads of the routes between blocks, 0.1 fF/um estimated
xwn4 N4 VSS cparasitic c=15f
xwvbn VBN VSS cparasitic c=20f
xwvbp VBP VSS cparasitic c=20f
xwiref IREF VSS cparasitic c=10f
xwpdb PDB VSS cparasitic c=20f
.ends
