# Buglif datasheet

Buglif is a current-in, voltage-out band-pass filter centred on 1.00 MHz for the low-IF path of a duty-cycled 2.4 GHz receiver on IHP SG13G2. You connect the passive mixer's output to IIN through its DC block, set the trim code of your process corner on TRIM0 to TRIM3, and read the band-passed voltage at OUT with a 0.5 pF ADC input. Buglif has no logic: the trim bits and PD are static pins, so there is no logic bench, OpenROAD flow or logic fault.

Unless a figure names another run, it comes from the sign-off run of commit afc7978 (`make signoff` of 2026-12-25), in which every block was simulated as extracted from its drawing (Magic, with parasitic capacitance). Figures marked schematic come from the schematic netlists with estimated wire loads, and figures marked model from the Verilog-A model.

## Operation

The mixer current enters the source of a common-gate device (MCG) whose drain is n1, the input node of the biquad. M1 (isolated p-well, body at n1) and M3 turn the voltages between n1, n2 and N4 into currents, M2 takes the voltage of C1 at N4 back to n2, and M4 with the level shift MSHIFT holds the drain of M1 on a copy of n2. The ideal transfer to N4 is Zt = alpha sC2 / (s^2 C1 C2 + s C2 gm2 + gm1 gm2), with alpha = Rs / (Rs + 1/gm_cg), after Eq. 3 of "Transimpedance type MOS-C bandpass analog filter core circuits" (Section 3). As built, M3 is no ideal follower, because its pole gm3/C1 lies near f0, and the coupling of M4's gate at x adds to the loop, so f0 and Q are those that the benches and the model measure. A PMOS source follower copies N4 to OUT.

A constant-gm beta multiplier on rppd sets the reference current, so every gm follows 1/R of rppd. The trim mirror scales it to I_T = IU x (11 + code), and the core regenerates filtered lines from I_T for its sources and sinks and for the gate of the common-gate device.

| Pin | Direction | Description |
|---|---|---|
| IIN | input | Mixer current through its DC block. The macro sets the DC level of IIN at 0.133 to 0.236 V over the seven points of the node table (schematic, `tclsh tcl/review.tcl nodes`). |
| OUT | output | Band-passed voltage into 0.5 pF, at 0.456 to 0.785 V DC over the same seven points (schematic, `tclsh tcl/review.tcl nodes`). Held at VSS in power-down. |
| PD | input | 1 powers the macro down, 0 runs it. CMOS level. |
| TRIM0..TRIM3 | input | f0 code, binary, TRIM3 is the MSB. Static while the macro runs. |
| VDD, VSS | supply | Supply and ground. |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Source | current source behind 50 kOhm in parallel with 0.5 pF, DC returned through a 1 nF block |
| Load | 0.5 pF |

## Choosing the trim code

Choose the code at 1.2 V and 27 C for your process corner, and hold it across supply and temperature. In the sign-off run of afc7978 (extracted cells) the search gave 7 at tt, 12 at ss with wcs rppd and cap_cmim, and 3 at ff with bcs rppd and cap_cmim; on the schematics it gives 5, 10 and 1 (`doc/trim_codes.md`). Each code step moves f0 by about 4 % at tt. The plot `trim_codes.png` shows f0 of every code that the search ran at each process.

## Characteristics

Slow is ss at 1.08 V and -40 C with wcs rppd and cap_cmim, fast is ff at 1.32 V and 85 C with bcs ones. Every figure in this table is from extracted layout in the sign-off run of afc7978 (`make signoff` of 2026-12-25, `signoff run signoff/buglif.toml`). The wake-up rows run for 600 us after PD falls, past the end of the wake window.

| Parameter | Condition | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|---|
| f0 | code held from 27 C and 1.2 V | 0.92 to 1.08 | 0.996 | 0.974 | 0.979 | MHz |
| Q | | 2.5 to 3.8 | 3.08 | 2.79 | 2.99 | |
| Q, 30 mismatch samples | tt, code searched for each sample | 2.5 to 3.8 | 2.94 to 3.17 | | | |
| Q, 60 mismatch samples | slow, the corner's code held | 2.5 to 3.8 | | 2.507 to 3.028 | | |
| Q, 30 mismatch samples | the corner's code held | 2.5 to 3.8 | 2.89 to 3.22 | | 2.88 to 3.12 | |
| Peak transimpedance | OUT over source current | 86 or more | 101.9 | 101.2 | 101.8 | dBohm |
| Input-referred noise at f0 | source resistor included, .noise | 3 or less | 2.56 | 2.14 | 2.94 | pA/rtHz |
| Wake-up | after 100 us asleep, PD falling to a tone within 1 dB | 15 or less | 7.5 | 11.8 | 6.1 | us |
| Wake-up | after a sleep of any length | 15 or less | 6.0 | 12.3 | 7.1 | us |
| Wake-up | first wake, PD falling 500 us after a 100 us supply ramp | 15 or less | 11.0 | 219.6 | 6.1 | us |
| Start | PD low through a 100 us supply ramp, from the end of the ramp | 100 or less | 85.8 | 156.5 | 92.4 | us |
| Tone at OUT | 100 nA at f0 after a wake | 2 or more | 12.7 | 12.6 | 12.0 | mV |
| Ringing | 10 us after an input step, against its first peak | -40 or less | -67.3 | -64.3 | -71.2 | dB |
| Bias start-up | after a 100 us supply ramp and after PD falls | 5 or less | 0.22 | 1.23 | 0.15 | us |
| THD | 100 nA peak at f0 (stretch) | -30 or better | -32.6 | -27.4 | -37.2 | dBc |
| Supply current | code 15 | 24 or less | 13.8 | | | uA |
| Supply current | code 7, the code searched at tt | 12 or less | 10.27 | | | uA |
| Power-down current | code 15 | 40 or less | | | 30.6 | nA |

The supply current at code 7 is read from the operating point of the trim bench's response run at tt. The mismatch rows with the code held give every sample the code that the search gives on the corner's process without mismatch, as a part trimmed once per process corner has it; at slow Q has a mean of 2.772 and a sigma of 0.115 over those 60 samples, and its lowest sample lies 0.007 inside the limit. With the code held, f0 spreads from 0.801 to 1.093 MHz at slow, 0.877 to 1.076 MHz at tt and 0.889 to 1.038 MHz at fast, since the trim then corrects the process corner but not each die. The first wake after supply-up and the start with PD low miss at slow and at the -40 C crossings of tt and ff at 1.08 V and of ss at 1.32 V (see Power-down and wake), and THD misses its stretch limit at slow; all three stand in the project's pending list.

With the trim code searched again for each sample, Q ranged from 2.558 to 3.144 and f0 from 0.887 to 1.088 MHz over 30 mismatch samples at each of slow, fast and ff at -40 C (`make mismatch` on the cells of afc7978, extracted, in `doc/runs/mismatch.md`). Two of those samples lie outside the f0 row: at slow, sample 6 would need a code above the top code 15 and gives 0.887 MHz there, and at ff and -40 C, sample 30 gives 1.088 MHz at code 2. The crossings outside these corners are in `doc/runs/crossings.md` (extracted cells). f0 stays between 0.964 and 1.034 MHz at all ten crossings; at ss, 1.08 V and 85 C, Q falls to 2.29, which misses the Q row, and the noise rises to 3.001 pA/rtHz (crossings record on the cells of afc7978). The largest noise sources at the fast corner are in `doc/runs/noise_fast.md` (schematic).

![Transimpedance at tt, slow and fast](transimpedance.png)

![Input-referred noise](noise.png)

![f0 of each code that the trim search ran](trim_codes.png)

## Power-down and wake

While PD is high, every branch is cut, OUT is held at VSS, and a keeper of a few nanoamperes holds IIN near its running level, from 18.6 mV below it to 6.0 mV above it over the nine points of the keeper record (`tclsh tcl/review.tcl keeper`, schematic, in `doc/runs/keeper_level.md`), so the input's DC block stays charged through a sleep of any length. After PD falls, self-ending helpers bring n2, the sink line and the filtered source lines back to their levels. The n2 boost runs as long as the macro does and ends itself at a replica of n2's level; the sink line's precharge and the loads of the source lines' pull-downs run within a wake window, which closes in one edge 159.8, 250.4 and 37.9 us after PD falls at tt, slow and fast (243.7 us at tt, 1.08 V, -40 C and 91.3 us at ss, 1.08 V, 85 C; wake bench, sign-off run of afc7978, extracted), after which they are released slowly on one mirror copy's current. The tone at OUT is within 1 dB of its settled amplitude after the wake-up times of the table and stays there through the window's end: the wake bench holds it so up to 600 us after PD falls, and holds the wake to 8.1 us at tt, 1.08 V, -40 C and 12.5 us at ss, 1.08 V, 85 C.

After the supply comes up, the keeper charges the DC block while PD is high. With PD falling 500 us after the ramp, the first wake takes 11.0 us at tt and 6.1 us at fast, but 219.6 us at slow (supply-up bench, sign-off run of afc7978, extracted). It also misses 15 us at the -40 C crossings: 201.4 us at tt and 1.08 V, 118.9 us at ff and 1.08 V, and 150.6 us at ss and 1.32 V (`signoff sim signoff/buglif.toml powerup` at each point on 2026-12-26, extracted cells of afc7978, codes 7, 3 and 12). A start with PD low through the ramp misses 100 us at the same four points: 156.5, 143.0, 129.8 and 126.3 us. On the extracted cells the fast charge leaves the block high (at slow, because the keeper's reference settles from above after the ramp and the fast charge follows it; see the design failures): when PD fell the block stood at 365 mV at slow, where IIN runs at about 150 mV (node table, schematic), and at 286, 194 and 234 mV at the three crossings. Between 350 us after the start of the ramp and PD falling, the block came down by only 0.9 to 1.1 mV per millisecond in these four runs, so a longer hold with PD high would take it down by some tens of millivolts in tens of milliseconds, not the 200 mV that it lies high at slow (an estimate from these runs; no longer hold was run). This datasheet gives no hold time after supply-up, and the first wake after supply-up and the start with PD low stand in the project's pending list. The schematic supply-up record (`doc/runs/supply_up.md`), in which the block approaches its level from below, does not describe the extracted cells. The wakes with the block held off its level are in `doc/runs/long_sleep.md` (schematic).

![Wake after 100 us asleep](wake.png)

![Wake after a sleep of any length](wake_long_sleep.png)

## Model

The Verilog-A model `va/buglif.va` is the core as built on six nodes (IIN, n1, n2, N4, x and n3) with its conductances and couplings, the buffer's gain and pole into its load, and a wake state that settles in first order towards 1 while PD is low and towards 0 while it is high, scaling the output. Its parameters come from block runs at each corner: the admittances of the core's nodes at 1 MHz at the operating point of code 6, the cap_cmim instances of the netlist (C1 and C2), the buffer alone into 0.5 pF, and the wake transient at code 6. Build it with `make va`, which compiles it with OpenVAF and prints its gap to the transistors at one corner.

| Gap at code 6, model against extracted layout | tt | slow | fast |
|---|---|---|---|
| Peak transimpedance (limit 1 dB) | 0.0358 dB | 0.0287 dB | 0.0353 dB |
| f0 | -0.18 % | -0.11 % | -0.24 % |
| Q | 0.78 % | 0.64 % | 0.83 % |

All gaps come from the model bench's runs in the sign-off run of afc7978, recorded in `doc/runs/model.md`. The model's Q at code 6 is 3.04, 2.52 and 3.20 (model). Its wake time equals the macro's by construction, because tau_wake is set from the macro's settling time at each corner, towards the amplitude that the macro's AC response gives at the tone's frequency. Every parameter per corner is in `doc/runs/model.md`.

![Model against the transistors at code 6](model.png)

## Area

| Cell | Area | Size |
|---|---|---|
| buglif_core | 37,168 um^2 | 450.0 x 82.6 um |
| buglif_trim | 4,599 um^2 | 62.6 x 73.5 um |
| buglif_bias | 10,671 um^2 | 195.6 x 54.5 um |
| buglif_buf | 492 um^2 | 32.2 x 15.3 um |
| buglif_pd | 35,372 um^2 | 291.1 x 121.5 um |

The areas are the bounding boxes of the drawn cells, as each cell's own configuration reports them in the sign-off run of afc7978. The five cells take 88,303 um^2 in all, well above the target of 0.015 mm^2 for the whole macro; the core and the power-down cell take most of it, the latter because its keeper reference holds gates of 260 and 200 um. The cells are not yet placed together, so the macro has no bounding box of its own yet. The drawings are in `doc/layout.md`.
