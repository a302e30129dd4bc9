# Layout of the core

The core (`buglif_core`) is drawn by one Magic Tcl script, `layout/buglif_core.tcl`. It places the kit's own devices from Magic's SG13G2 generators, copies in the kit's KLayout `isolbox` cell for the two isolated p-wells, and wires everything with explicit paths. `make layout` runs it in `build/layout` and writes `build/layout/buglif_core.gds`. Nothing it writes is committed.

Each device size and each capacitor's unit count is one entry of the size table at the top of the script, in the terms of the core's schematic (w, l, ng and m). When a size changes in the schematic, change the same entry and run `make layout`; the rows, the capacitor array and the channel follow.

## Floorplan

The devices stand in one row above a channel of Metal2 tracks, one track per net. Every terminal drops to its track on Metal4, and Metal3 carries the short stubs from a device to its drop. The C1 and C2 array and the five 2 pF filter capacitors lie over the row and the channel on Metal5, TopMetal1 and TopMetal2, so they cost no area of their own. A lane in the row keeps a place free for the drops of each capacitor.

The core nodes (n1, n2, N4, x, n3 and IIN) run on the tracks next to the row, each with a free track beside it, and the devices on them sit at the left end under the capacitor array. The filter capacitors and the five rhigh resistors sit to the right of the array, away from the core nodes. The port labels lie on the Metal2 tracks of the top cell. Besides the core nodes, four filtered lines are ports (vbnqf, vbpqf, vbp2f and vbp3), because the wake precharge and the wake pull-downs of the power-down cell reach them.

![Core layout](buglif_core.png)

## Matching

| Group | Drawn as |
|---|---|
| C1 and C2 | 11 and 7 units of 10.8 um in a 3 x 6 array, ranked from the centre out in mirrored pairs, C2 in the middle, with one ring of dummy units. Since both counts are odd, one mirrored pair is split between them, which leaves the centroid of C2 0.21 and that of C1 0.14 of a unit pitch from the centre, along the rows. |
| MSINKIN with MLN2 and MLP2 | one column of equal units, the line units at the centre, a dummy at each end |
| MSRC1 with MLP1 | the same, PMOS |
| MSINKX with ML22 and ML32 | one column of the VBN units, the line units at the centre, a dummy at each end. The master of VBN is in the trim mirror. |
| MSRC3 with ML31 | MSRC3 in two columns of four units with ML31 between them. ML31 (20 um) is no whole number of the 10.5 um MSRC3 units, so they cannot share one column. |
| M1; M4 with MSHIFT | each group in its own isolated p-well, the kit's isolbox, with its body at its source and the isolbox ring on VDD |

The dummies have every terminal on their rail, so LVS drops them.

## Isolated wells

The isolated wells are ports of the core (n1 and x), and the kit's `isolbox` models for them stand in `spice/buglif.spice` at the drawn sizes, because signoff's LVS does not know the isolbox. M1, M4 and MSHIFT are drawn with their fingers side by side, which keeps the wells small. The well junction loads n1 and x and moves Q strongly (see the design failure notes).

| Well | Devices | Drawn isolbox (outer) |
|---|---|---|
| n1 | M1 | l = 18.56 um, w = 12.2 um |
| x | M4, MSHIFT | l = 36.88 um, w = 16.2 um |

`make layout` prints the size of each well in `build/layout/buglif_core.log`. When a size changes, copy it to the `isolbox` lines of `spice/buglif.spice` and of `bench/core_q.sp`.

## Results

| Figure | Value | Run |
|---|---|---|
| DRC, LVS and extraction | pass | `signoff run signoff/buglif_core.toml` |
| Area | 24028 um^2 (298.9 x 80.4 um) | the same |
| Farthest N+ from a substrate tie (LU.b) | 5.65 um | `make rules` |
| Wide-line spacing rules | pass | the same |
| Q of the core alone, extracted, ideal line currents | 3.30 (tt), 3.51 (slow), 3.00 (fast) | `signoff run signoff/buglif_core.toml`, row core_q |
| One C2 unit wired as C1 (planted fault) | caught by LVS | the same |

The macro simulates the extracted core in every row, since `signoff/buglif.toml` gives the core its layout. The trim bench at tt, fast and slow gave these figures, against the schematic netlists with the same well sizes in the top cell:

| Trim bench | Code | f0 | Q | Peak | Noise at f0 | Q over 30 mismatch samples |
|---|---|---|---|---|---|---|
| tt, schematic | 6 | 1.009 MHz | 3.53 | 104.1 dBohm | 2.40 pA/rtHz | 3.33 to 3.65 |
| tt, extracted core | 8 | 0.996 MHz | 3.36 | 102.6 dBohm | 2.57 pA/rtHz | 3.24 to 3.46 |
| fast, extracted core | 4 | 0.976 MHz | 3.14 | 102.5 dBohm | 2.90 pA/rtHz | 3.07 to 3.21 |
| slow, extracted core | 13 | 1.009 MHz | 3.50 | 102.4 dBohm | 2.24 pA/rtHz | 3.35 to 3.62 |

The runs were `signoff sim signoff/buglif.toml trim --corner tt` (with `--schematic` for the first line, which simulates every cell's schematic) and `--corner fast` and `--corner slow`, where the trim mirror is extracted too. A run at tt with the trim mirror's schematic and the extracted core gave the same figures within 0.01 pA/rtHz, so the difference is the core's. The wiring of the core costs two trim codes at tt, 1.5 dB of peak and 0.17 pA/rtHz of noise, which leaves the noise row at the fast corner 3 % inside its limit. At slow the searched code rises to 13 of 15, and in the mismatch samples to 15. The other benches were not run on the extracted core here, except the step bench at tt (decay -69.5 dB).

The row core_q drives the core alone through its VBN and VBP lines with 1.8 uA each (the line current at code 7 at tt) into diode masters of four trim units, and its input through the 50 kOhm and 0.5 pF Norton source, and reads Q at N4.

## Kit facts found on one-device cells

Each device type was first drawn alone and checked with `signoff run --only drc,lvs,pex` on a throwaway configuration.

| Cell | Result |
|---|---|
| sg13_lv_nmos, w 2 x 4 um, l 2 um, in the kit's isolbox | passes. Magic extracts the isolated p-well as the body net when the isolbox is left out of the schematic. |
| rhigh, 0.5 x 46 um, b = 3 | passes as four straight segments (`nx 4 snake 0`) in series on Metal1, with nSD (7/0) and EXTBlock (111/0) added from a KLayout-written cell. LVS merges the segments against `b=3`. |
| cap_cmim, 11.5 um and 36.5 um, two units joined on TopMetal1 | passes. A 2.0 um TopMetal1 bridge across a 1.0 um gap between plates is clean. |

- Magic's generators stack the `m` copies of a device in y, each with its own D, S and G labels, inside one guard ring. They label `D`, `S` and `G` without an index when m is 1.
- With `nf` above 1 the generator joins nothing: every other stripe is a drain, and the last one carries no label.
- The generator's Metal2 over the contacts of units narrower than about 0.8 um, and over the gate contacts of the short sg13_hv devices, is under the Metal2 area (0.144 um^2). The script widens the source and drain pads outwards and joins the gate pads of a short column.
- Units narrower than 0.5 um leave too little Metal1 on their contacts inside a guard ring, so they are drawn without one and lean on the rings beside them for their substrate tie.
- `botc 0` (no lower gate contact) breaks the generator's pSD spacing to the gate, and `conn_gates 1` puts the joined gate pads 0.15 um from the stripe ends on Metal2.
- Magic's generator stops cap_cmim at 30 um; `wmax 40 lmax 40` lets it draw the 36.5 um filter capacitors, well inside the kit's 5625 um^2 (MIM.g).
- Magic's rhigh snake (`snake 1`) extracts with both ends on one net and fails Rhi.a and Sal.e at its second head; a guard ring around an rhigh fails EXTB.c and Rhi.b, because its pSD then differs from the nSD that the resistor needs.
- Magic extracts the body of each rhigh segment as a floating net of about 5 fF to VSS. It carries no current and is left as it is.
- A Tcl procedure named like a Magic command (`units`, `path`) replaces that command for the generators too.
