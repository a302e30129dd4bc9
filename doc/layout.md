# Layout

All five blocks are drawn, each by one Magic Tcl script in `layout/` that places the kit's own devices from Magic's SG13G2 generators and wires them with explicit paths. `make layout` runs every script in `build/layout` and writes one GDS per cell, and `make plots` draws each cell into `doc/`. Nothing that the scripts write is committed.

The scripts share their drawing helpers from `layout/drawing.tcl`: the geometry, the kit's generators, the drops to the channel tracks, a column of equal units, a stack of narrow units, a device of several fingers, a resistor of straight segments and a MIM capacitor. A script sets `layout_cell` to its top cell before it sources the file. When you change a helper, draw every cell before and after and compare each pair shape by shape on every layer:

```
$PYTHON_EXE layout/compare.py before/buglif_core.gds build/layout/buglif_core.gds buglif_core
```

| Cell | Drawing script | Configuration | Area |
|---|---|---|---|
| buglif_core | `layout/buglif_core.tcl` | `signoff/buglif_core.toml` | 37,168 um^2 (450.0 x 82.6 um) |
| buglif_trim | `layout/buglif_trim.tcl` | `signoff/buglif_trim.toml` | 4,599 um^2 (62.6 x 73.5 um) |
| buglif_bias | `layout/buglif_bias.tcl` | `signoff/buglif_bias.toml` | 10,671 um^2 (195.6 x 54.5 um) |
| buglif_buf | `layout/buglif_buf.tcl` | `signoff/buglif_buf.toml` | 492 um^2 (32.2 x 15.3 um) |
| buglif_pd | `layout/buglif_pd.tcl` | `signoff/buglif_pd.toml` | 35,372 um^2 (291.1 x 121.5 um) |

The areas are the bounding boxes of the GDS that `make layout` writes, as `signoff run` reports them for each cell's configuration (sign-off run of afc7978). The five cells take 88,303 um^2 before they are placed together, against the 0.015 mm^2 target of the whole macro. The power-down cell alone takes more than a third of it, because its keeper reference holds two 260 um and one 200 um gate and the fast charge of the DC block one of 80 um, each drawn as one unit.

Every drawn cell has its layout key in `signoff/buglif.toml`, so every row of the macro simulates its extracted netlist (capacitance only), and its schematic carries no wire loads. Each also has a configuration of kind analog of its own with DRC, LVS, extraction and one row on the block alone. `make rules` measures LU.b and the wide-line spacing on every drawn cell.

## Core

The core (`buglif_core`) is drawn by one Magic Tcl script, `layout/buglif_core.tcl`. It places the kit's own devices from Magic's SG13G2 generators, copies in the kit's KLayout `isolbox` cell for the two isolated p-wells, and wires everything with explicit paths. `make layout` runs it in `build/layout` and writes `build/layout/buglif_core.gds`. Nothing it writes is committed.

Each device size and each capacitor's unit count is one entry of the size table at the top of the script, in the terms of the core's schematic (w, l, ng and m). When a size changes in the schematic, change the same entry and run `make layout`; the rows, the capacitor array and the channel follow. The common-gate and input sink columns are spelled unit by unit as letter patterns, so a new unit count of MCG, MSINKIN or their code units needs a new pattern as well.

### Floorplan

The devices stand in one row above a channel of 50 Metal2 tracks. Every terminal drops to its track on Metal4, and Metal3 carries the short stubs from a device to its drop. The C1 and C2 array and the five 2 pF filter capacitors lie over the row and the channel on Metal5, TopMetal1 and TopMetal2, so they cost no area of their own. A lane in the row keeps a place free for the drops of each capacitor. Local nets whose drops lie apart share a track, such as the common-gate switch nodes cgs0 to cgs3 with the sink switch nodes sks0 to sks3, and the script stops with an error if two nets of one track come closer than 1.2 um.

The core nodes (n1, n2, N4, x, n3 and IIN) run on the tracks next to the row, each with a free track beside it. The devices on n1, n2 and N4 sit at the left end, under the capacitor array or just right of it: the N4 stack (MSINK4, M2, M3 and MCLAMP), the well of M1, MSRC2 with MLPC, the MSRC1 column, the three common-gate columns, the two stacks of their switches and the well of M4 with MSHIFT, which ends at x = 173 um. The five filter capacitors lie over the rest of the row, right of that point, away from n1, n2 and N4. Under them stand, from the left, MSRC3 with ML31, the VBN column, the input sink column, the sink switches and cuts, the cuts of the lines, the cascodes ML22C and ML32C with ML21, MLC2 and MLP2, the keeper's reference (MLN1 and MLC1, then MLN3 and MLC5), the level shift MLNS, the four long MLCK units laid over the two columns of source cuts, and the five rhigh resistors at the right end. The port labels lie on the Metal2 tracks of the top cell. Besides the core nodes, four filtered lines are ports (vbnqf, vbpqf, vbp2f and vbp3), because the wake precharge and the wake pull-downs of the power-down cell reach them. VBNC, IREF, TRIM0 to TRIM3 and vbnqs are ports for the trim mirror, the bias and the power-down cell. VBP is a port that no device of the core uses; its label stands on a short stub of its track.

![Core layout](buglif_core.png)

### Matching

| Group | Drawn as |
|---|---|
| C1 and C2 | 10 and 7 units of 10.7 um in a 3 x 6 array, ranked from the centre out in mirrored pairs, C2 in the middle, with one ring of dummy units. The 17 units leave one inner place to a dummy, and C2's odd count splits one mirrored pair, which leaves the centroid of C2 0.21 of a unit pitch from the centre along the rows, and that of C1 0.10 along the rows and 0.10 across. |
| MCG with MCGB0 to MCGB3 | three columns of nine 3.3u/4u units, a dummy on VSS at each end. MCGB0's single unit is the centre of the middle column, and every other code's units and the base units lie in pairs mirrored through it. One base unit faces a dummy, since the 27 places hold 26 units. The ratio of each code's units to the base sets the input current density at every code. |
| MSINKIN with MSINKB0 to MSINKB3, MLN2 and MLC3 | one column of 38 units of 0.25u/8u, mirrored about its centre, the eight units of MLN2 and four of MLC3 next to the centre, a dummy on VSS at each end. MSINKB0's single unit faces a base unit across the centre. |
| MSRC1 with MLP1 | one column of equal units, the line unit at the centre, a dummy on VDD at each end |
| MSINKX with ML22 and ML32 | one column of the VBN units, the line units at the centre, a dummy at each end. The master of VBN is in the trim mirror. |
| MSRC3 with ML31 | MSRC3 in two columns of four units with ML31 between them. ML31 (20 um) is no whole number of the 10.5 um MSRC3 units, so they cannot share one column. |
| MLN1 and MLC1 | one column of their fifteen 0.5u/6u units on IREF, MLC1's three at the centre and a quarter of the way from each end, a dummy on VDD at each end; their cascodes MLN3 and MLC5 in a column of the same order |
| ML22C and ML32C | one stack of the two 4.5u/2u units between two dummies on VSS |
| M1; M4 with MSHIFT | each group in its own isolated p-well, the kit's isolbox, with its body at its source and the isolbox ring on VDD |

The switches and cuts, whose units are short, take one gate net for each column or stacked cell. MSWC0 to MSWC3 stand in two stacks beside the common-gate columns, one cell for each code. MSWS with MCUTB0 and MCUTB1, and MCUTIN with MCUTB2, fill one column each on PDB, MCUTB3 a third, and MSWS0 to MSWS3 two stacks with MLC4. The dummies have every terminal on their rail, so LVS drops them.

### Isolated wells

The isolated wells are ports of the core (n1 and x), and the kit's `isolbox` models for them stand in `spice/buglif.spice` at the drawn sizes, because signoff's LVS does not know the isolbox. M1, M4 and MSHIFT are drawn with their fingers side by side, which keeps the wells small. The well junction loads n1 and x and moves Q strongly (see the design failure notes).

| Well | Devices | Drawn isolbox (outer) |
|---|---|---|
| n1 | M1 | l = 18.56 um, w = 12.2 um |
| x | M4, MSHIFT | l = 36.88 um, w = 16.2 um |

`make layout` prints the size of each well in `build/layout/buglif_core.log`. When a size changes, copy it to the `isolbox` lines of `spice/buglif.spice` and of `bench/core_q.sp`.

### Results

| Figure | Value | Run |
|---|---|---|
| DRC, LVS and extraction | pass | `signoff run signoff/buglif_core.toml` |
| Area | 37,168 um^2 (450.0 x 82.6 um) | the same, 2026-12-25, on the cells of afc7978 |
| Wiring capacitance | 3,012 fF in all, the sum of the extracted netlist's capacitors | the same |
| Farthest N+ from a substrate tie (LU.b) | 18.56 um | `make rules` |
| Wide-line spacing rules | pass | the same |
| Q of the core alone, extracted, ideal line currents | 3.07 (tt), 2.69 (slow), 2.95 (fast) | `signoff run signoff/buglif_core.toml`, row core_q |
| f0 of the same runs | 1.003 (tt), 1.093 (slow), 0.933 (fast) MHz | the same, `post.log` of each corner |
| One C2 unit wired as C1 (planted fault) | caught by LVS | the same |
| C2 drawn at half its area (planted fault) | Q of 4.14 (tt), 3.49 (slow), 3.82 (fast) in row core_q | the same configuration with the fault applied, `--only lvs,pex,spec`, 2026-12-25, on afc7978 |

On the schematic the same bench gives Q of 3.32 and f0 of 1.106 MHz at tt, and 3.25 and 1.036 MHz at fast (`signoff sim signoff/buglif_core.toml core_q --schematic`, 2026-12-25, on afc7978). The wiring of the core takes 9 % off f0 at tt and 7 % off Q. The largest wiring loads of the core nodes are n1 with 143 fF (73 fF to VSS, 33 fF to n2), n2 with 109 fF and N4 with 66 fF, from the extracted netlist of the run. The farthest N+ from a tie lies in the input sink column, whose 0.25 um units have no guard ring of their own.

The macro simulates the extracted core in every row, since `signoff/buglif.toml` gives the core its layout.

The row core_q drives the core alone at the trim code 7 of tt. Its VBN line takes 1.8 uA into a diode master of four trim units, 1.1 uA of it through a cascode diode of 22 units of 0.5u/2u that sets VBNC, as the trim mirror splits its base and code currents. VBP takes 1.8 uA from a PMOS master of four units, IREF is the gate of a ten-unit 0.5u/6u diode carrying the 0.5 uA of the bias, and TRIM0 to TRIM2 sit at VDD with TRIM3 at VSS. The input is the 50 kOhm and 0.5 pF Norton source, and the row reads Q at N4.

## Output buffer

The buffer (`buglif_buf`) stands in one row above a channel of seven Metal2 tracks, in the manner of the core: every terminal leads sideways on Metal3 to a Metal4 drop onto its track, and the port labels (VDD, VSS, N4, OUT, VBP, PD) lie on the tracks. From the left the row holds MHOLD, MFOL, MSRC and MCUT. MFOL (two 4 um fingers) has its own n-well and guard ring on OUT, because its body is at its source. MSRC is one column of its three 1u/4u units between two dummies on VDD, since its master (the VBP diode) lies in the trim mirror. MCUT shares VDD with the well of MSRC but has a ring of its own.

![Buffer layout](buglif_buf.png)

| Figure | Value | Run |
|---|---|---|
| DRC, LVS and extraction | pass | `signoff run signoff/buglif_buf.toml` |
| Wiring capacitance | 31.7 fF in all | the same |
| Farthest N+ from a substrate tie (LU.b) | 0.69 um | `make rules` |
| Wide-line spacing rules | pass | the same |
| Gain from N4 to OUT into 0.5 pF at 1 MHz, extracted | 0.989 (tt), 0.990 (slow), 0.988 (fast) | `signoff run signoff/buglif_buf.toml`, row buf_gain |
| Phase at 1 MHz, extracted | -6.0 (tt), -5.1 (slow), -6.9 (fast) degrees | the same |

The row buf_gain drives N4 at 0.3 V through 1 kOhm and 15 fF and feeds VBP from a diode master of four trim units carrying 1.8 uA. Its limit of 0.891 (1 dB) is a sixth of the 6 dB that the peak transimpedance keeps above its limit at slow in the budgets of the architecture, since the buffer's gain multiplies the peak directly.

## Bias

The bias (`buglif_bias`) is drawn in the same manner, one row over a channel of 19 tracks with its ports (VDD, VSS, PD, PDB, IREF) labelled on the tracks. The row holds, from the left, the two NMOS columns of 4u/4u units, the rppd, the PMOS column, the power-down cuts, the start-up devices and the two MIM capacitors.

![Bias layout](buglif_bias.png)

| Group | Drawn as |
|---|---|
| MN1, MOUT and the eight MN2 units | one column, MN1 and MOUT at the centre with four MN2 units on each side, a dummy on VSS at each end |
| MNC, MNCO and the four MNC2 units | one column, MNC and MNCO at the centre with two MNC2 units on each side, then a unit of MXDN and a dummy at each end |
| MP1 with MP2A and MP2B | one column, MP1 between the two MP2 units, a dummy on VDD at each end |
| R1 to R4 | four straight rppd segments of 0.5 x 23.77 um joined in series on Metal1, in a guard ring on VSS, with EXTBlock (111/0) added from a KLayout-written cell |
| MSWP1 with MSWP2A and MSWP2B; MSW1, MSW2A, MSW2B and MSWO | one column each |
| CP and CX | cap_cmim beside the row, top plate on TopMetal1 to vbp and kick, bottom plate on VDD |

MXDN (8u/4u in the schematic) is drawn as two 4 um units in parallel at the ends of the cascode column, which LVS merges into the schematic's device. The seven units narrower than 0.5 um (MCLP, MXSET, MCLN, MSTART, MHOLD, MXUP2 and MXUP) are drawn without the generator's guard ring and without its vias. Each leads its drain, source and gate out on Metal1 to vias of its own and ties its body on a strip of its own below it (a substrate tie, or an n-tie inside an n-well grown over the strip).

| Figure | Value | Run |
|---|---|---|
| DRC, LVS and extraction | pass | `signoff run signoff/buglif_bias.toml` |
| Wiring capacitance | 426 fF in all | the same |
| Farthest N+ from a substrate tie (LU.b) | 2.55 um | `make rules` |
| Wide-line spacing rules | pass | the same |
| Reference current into the trim input at tt, extracted | 0.500 uA | `signoff run signoff/buglif_bias.toml`, row iref |

The row iref ramps the supply over 100 us with PD low and reads the current that the bias sinks from IREF at 300 us into a copy of the trim mirror's input (five 0.5u/6u units behind the hv cascode). Its limits of 0.471 to 0.529 uA are one trim step at the nominal code (1/17) around the 0.50 uA that sets code 6. The schematic gives 0.500, 0.337 and 0.696 uA at tt, slow and fast (`signoff sim signoff/buglif_bias.toml bias_iref --schematic`), and the row holds at tt alone, because the trim takes up the spread of the other corners.

## Power-down cell

The power-down cell (`buglif_pd`) is drawn in five rows, each over a channel of its own, in the manner of the other cells. MLR (two units of 0.15u/260u) fills the lowest row alone, and MLC (0.15u/200u) the next with MSK and the small start-up devices. The third row holds MKN, the two keeper stacks, three of the 0.3u/20u NMOS stacks and MWSC, the fourth the PMOS copy units with MIB, MLB, the comparator pair, the MOD and MOX stack and the n2 replica, and the fifth the line pull-downs, the cuts, the wake window and the fast charge switches. A net on the channels of several rows is joined by a Metal4 riser left of the rows, and each port is labelled on its lowest track.

![Power-down cell layout](buglif_pd.png)

| Group | Drawn as |
|---|---|
| MLA, MIA, MRP and MSU | two columns of 0.5u/8u units, each with MRP or MSU at its centre between two MIA units, and a dummy on VDD at each end |
| MOT, MWU, MPD, MKX and MPU | three columns of 0.5u/8u units beside them, with a dummy on VDD at each end |
| MIB | one 0.5u/4.8u unit beside the copy units |
| PA2 and PA1 (stack A), PB2 and PB1 (stack B) | side by side in row three, each device in its own n-well (a2, a1, a2 and b1); PB2 and PB1 as stacks of five 0.15u/15u units |
| MNA, MNB and MNC; MRD and MRS; MOM and MOO; MOD and MOX | one stack of 0.3u/20u units for each gate net |
| MO1 and MO2 | one column in its own n-well and guard ring on t |
| MLB and MRB | four 4u/2u units, and eight 7.5u/1u units in columns of one, which LVS merges into 16u/2u and 60u/1u |
| MQF, MV2F and MV3F | each in its own n-well and guard ring on its line |
| hv cuts, the NOR, inverter and latch MWF of the wake window, and MWSP and MWSN | the 0.5u/0.45u NMOS in one column for each gate net, the 1u/0.4u PMOS in columns, the 0.5u/0.4u PMOS and every 0.3u device as narrow units |
| CST and CW | cap_cmim beside rows four and five |

The units narrower than 0.5 um are drawn as in the bias, without a guard ring and with a tie strip of their own. A stack of several such PMOS units shares one n-well with a strip below it and a second one above its gate via, so that no P+ lies more than 20 um from an n-tie (LU.a). The 0.5u/0.4u hv PMOS (MRCUT, MKJ, MWP1, MWP2, MWIP and MWSP) are drawn the same way, since in the generator's guard ring their gate and drain vias fail M2.b and M3.b.

| Figure | Value | Run |
|---|---|---|
| DRC, LVS and extraction | pass | `signoff run signoff/buglif_pd.toml` (sign-off run of 2026-12-25) |
| Wiring capacitance | 2.23 pF in all, of which 115 fF on IIN, 35 fF on VBNQF and 2.0 fF on N2 | the same |
| Farthest N+ from a substrate tie (LU.b) | 3.58 um | `make rules` |
| Wide-line spacing rules | pass | the same |
| Supply current of the cell alone asleep at fast, extracted | 15.1 nA | `signoff run signoff/buglif_pd.toml`, row pd_sleep |

The row pd_sleep holds PD high through 1 kOhm, VBP at VDD, VBN, N2, VBNQF and VBNQS at VSS and the three PMOS source lines 0.4 V below VDD, as the other blocks hold them in a long sleep, and IIN on the Norton source of the benches. It reads the cell's supply current from an operating point. Its limit of 20 nA is the power-down current that the budgets of the architecture give the whole macro. The schematic gives 3.9 nA at tt and 15.0 nA at fast (`signoff sim signoff/buglif_pd.toml pd_sleep --schematic`, 2026-12-25), so the drawing adds 0.15 nA at fast. With no core on IIN the keeper lifts IIN to 1.18 V at tt and 1.32 V at fast in this bench.

## The macro with the drawn blocks

The trim bench at tt was run after each block was drawn (`signoff sim signoff/buglif.toml trim --corner tt`, 30 mismatch samples for Q). The first line is the sign-off run on the extracted core and trim mirror (`signoff run signoff/buglif.toml`), with the other blocks as schematics with wire loads.

| Extracted blocks | Code | f0 | Q | Peak | Noise at f0 | Q over 30 mismatch samples |
|---|---|---|---|---|---|---|
| core and trim | 7 | 1.013 MHz | 3.14 | 102.6 dBohm | 2.46 pA/rtHz | 3.06 to 3.20 |
| core, trim and buffer | 7 | 1.013 MHz | 3.14 | 102.6 dBohm | 2.46 pA/rtHz | 3.06 to 3.20 |
| core, trim, buffer and bias | 7 | 1.013 MHz | 3.14 | 102.6 dBohm | 2.46 pA/rtHz | 3.05 to 3.20 |
| all five blocks | 7 | 1.015 MHz | 3.13 | 102.5 dBohm | 2.47 pA/rtHz | 3.00 to 3.22 |

With every block extracted, the wake and start-up benches gave the figures below against that sign-off run (`signoff sim signoff/buglif.toml wake` and `startup`). The 268 fF of wiring on IIN and the 94 fF on VBNQF in the power-down cell cost 2 us of wake at tt and little at slow. The other benches and corners were not run with the bias, the buffer and the power-down cell extracted.

| Figure | Sign-off run, core and trim extracted | All five blocks extracted |
|---|---|---|
| Wake after 100 us asleep, tt | 4.9 us | 6.9 us |
| Wake after a sleep of any length, tt | 5.9 us | 6.4 us |
| Wake after 100 us asleep, slow | 9.2 us | 9.2 us |
| Wake after a sleep of any length, slow | 7.8 us | 8.3 us |
| Bias start-up, tt | 0.22 us | 0.27 us (0.27 us with the bias alone extracted) |

## Kit facts found on one-device cells

Each device type was first drawn alone and checked with `signoff run --only drc,lvs,pex` on a throwaway configuration.

| Cell | Result |
|---|---|
| sg13_lv_nmos, w 2 x 4 um, l 2 um, in the kit's isolbox | passes. Magic extracts the isolated p-well as the body net when the isolbox is left out of the schematic. |
| rhigh, 0.5 x 46 um, b = 3 | passes as four straight segments (`nx 4 snake 0`) in series on Metal1, with nSD (7/0) and EXTBlock (111/0) added from a KLayout-written cell. LVS merges the segments against `b=3`. |
| cap_cmim, 11.5 um and 36.5 um, two units joined on TopMetal1 | passes. A 2.0 um TopMetal1 bridge across a 1.0 um gap between plates is clean. |
| rppd, 0.5 x 23.77 um, b = 0, four in series | passes as four straight segments (`nx 4 snake 0 bar 0 guard 1`) in series on Metal1, with EXTBlock (111/0) 0.2 um around the poly from a KLayout-written cell. The guard ring on VSS is clean around an rppd, which takes pSD like the ring. |
| sg13_lv_nmos 8u/4u as two 4 um units in parallel | passes. LVS merges the two units into the schematic's one device. |
| sg13_lv_pmos 0.15u/260u, m = 2 | was not drawn alone. The generator draws each unit as one 260 um gate, and it passes DRC and LVS within the power-down cell, drawn like the narrow units of the bias. |
| sg13_hv_nmos 0.3u/10u, 0.3u/2u and 0.3u/0.45u, sg13_hv_pmos 0.3u/0.4u, sg13_lv_pmos 0.15u/10u | pass without the generator's guard ring and vias, with Metal1 leads to vias beside the unit and a tie strip below it. Inside the generator's guard ring the contacts of these units have no room for the Metal1 of a via (M1.b, M1.d), and a widened lead shorts to the ring. |

- Magic's generators stack the `m` copies of a device in y, each with its own D, S and G labels, inside one guard ring. They label `D`, `S` and `G` without an index when m is 1.
- With `nf` above 1 the generator joins nothing: every other stripe is a drain, and the last one carries no label.
- The generator's Metal2 over the contacts of units narrower than about 0.8 um, and over the gate contacts of the short sg13_hv devices, is under the Metal2 area (0.144 um^2). The script widens the source and drain pads outwards and joins the gate pads of a short column.
- Units narrower than 0.5 um leave too little Metal1 on their contacts inside a guard ring, so they are drawn without one. In the core they lean on the rings beside them for their substrate tie. In the bias, whose 0.3u/10u MHOLD would otherwise lie 29.8 um from the nearest tie (LU.b), each has a tie strip of its own.
- `botc 0` (no lower gate contact) breaks the generator's pSD spacing to the gate, and `conn_gates 1` puts the joined gate pads 0.15 um from the stripe ends on Metal2.
- Magic's generator stops cap_cmim at 30 um; `wmax 40 lmax 40` lets it draw the 36.5 um filter capacitors, well inside the kit's 5625 um^2 (MIM.g).
- Magic's rhigh snake (`snake 1`) extracts with both ends on one net and fails Rhi.a and Sal.e at its second head; a guard ring around an rhigh fails EXTB.c and Rhi.b, because its pSD then differs from the nSD that the resistor needs.
- Magic extracts the body of each rhigh segment as a floating net of about 5 fF to VSS. It carries no current and is left as it is.
- A Tcl procedure named like a Magic command (`units`, `path`) replaces that command for the generators too.
