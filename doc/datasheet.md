# Buglif datasheet

Buglif is a current-in, voltage-out band-pass filter centred on 1.00 MHz for the low-IF path of a duty-cycled 2.4 GHz receiver on IHP SG13G2. You connect the passive mixer's output to IIN through its DC block, set the trim code of your process corner on TRIM0 to TRIM3, and read the band-passed voltage at OUT with a 0.5 pF ADC input. Buglif has no logic: the trim bits and PD are static pins, so there is no logic bench, OpenROAD flow or logic fault.

Unless a figure names another run, it comes from the sign-off run `make signoff` of 2026-12-24, in which every block was simulated as extracted from its drawing (Magic, with parasitic capacitance). Figures marked schematic come from the schematic netlists with estimated wire loads, and figures marked model from the Verilog-A model.

## Operation

The mixer current enters the source of a common-gate device (MCG) whose drain is n1, the input node of the biquad. M1 (isolated p-well, body at n1) and M3 turn the voltages between n1, n2 and N4 into currents, M2 takes the voltage of C1 at N4 back to n2, and M4 with the level shift MSHIFT holds the drain of M1 on a copy of n2. The ideal transfer to N4 is Zt = alpha sC2 / (s^2 C1 C2 + s C2 gm2 + gm1 gm2), with alpha = Rs / (Rs + 1/gm_cg), after Eq. 3 of "Transimpedance type MOS-C bandpass analog filter core circuits" (Section 3). As built, M3 is no ideal follower, because its pole gm3/C1 lies near f0, and the coupling of M4's gate at x adds to the loop, so f0 and Q are those that the benches and the model measure. A PMOS source follower copies N4 to OUT.

A constant-gm beta multiplier on rppd sets the reference current, so every gm follows 1/R of rppd. The trim mirror scales it to I_T = IU x (11 + code), and the core regenerates filtered lines from I_T for its sources and sinks and for the gate of the common-gate device.

| Pin | Direction | Description |
|---|---|---|
| IIN | input | Mixer current through its DC block. The macro sets the DC level of IIN at 0.18 to 0.34 V (schematic, `tclsh tcl/review.tcl nodes`). |
| OUT | output | Band-passed voltage into 0.5 pF, at 0.49 to 0.79 V DC (schematic, `tclsh tcl/review.tcl nodes`). Held at VSS in power-down. |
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

Choose the code at 1.2 V and 27 C for your process corner, and hold it across supply and temperature. In the sign-off run the search gave 7 at tt, 12 at ss with wcs rppd and cap_cmim, and 2 at ff with bcs rppd and cap_cmim. Each code step moves f0 by about 4 % at tt. The plot `trim_codes.png` shows f0 of every code that the search ran at each process.

## Characteristics

Slow is ss at 1.08 V and -40 C with wcs rppd and cap_cmim, fast is ff at 1.32 V and 85 C with bcs ones. Every figure in this table is from extracted layout in the sign-off run.

| Parameter | Condition | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|---|
| f0 | code held from 27 C and 1.2 V | 0.92 to 1.08 | 1.015 | 1.029 | 0.950 | MHz |
| Q | | 2.5 to 3.8 | 3.13 | 3.27 | 2.74 | |
| Q, 30 mismatch samples | tt | 2.5 to 3.8 | 3.00 to 3.22 | | | |
| Peak transimpedance | OUT over source current | 86 or more | 102.5 | 102.4 | 102.0 | dBohm |
| Input-referred noise at f0 | source resistor included, .noise | 3 or less | 2.47 | 2.16 | 2.73 | pA/rtHz |
| Wake-up | after 100 us asleep, PD falling to a tone within 1 dB | 15 or less | 6.9 | 9.2 | 5.3 | us |
| Wake-up | after a sleep of any length | 15 or less | 6.4 | 8.3 | 5.3 | us |
| Tone at OUT | 100 nA at f0 after a wake | 2 or more | 13.4 | 14.6 | 11.3 | mV |
| Ringing | 10 us after an input step, against its first peak | -40 or less | -72.3 | -65.7 | -79.2 | dB |
| Bias start-up | after a 100 us supply ramp and after PD falls | 5 or less | 0.27 | 0.49 | 0.17 | us |
| THD | 100 nA peak at f0 (stretch) | -30 or better | -33.2 | -30.3 | -38.3 | dBc |
| Supply current | code 15 | 24 or less | 22.0 | | | uA |
| Supply current | code 7, the code searched at tt | | 16.1 | | | uA |
| Power-down current | | 40 or less | | | 23.2 | nA |

The supply current at code 7 is read from the operating point of the trim bench's response run at tt, against about 12 uA in the specification's description. The stretch row of f0 within 5 % is missed at fast by 0.05 kHz (0.94995 MHz), because the search at 27 C picks code 2 there and f0 falls by 2.8 % towards 85 C and 1.32 V.

Q ranged from 2.84 to 3.60 over 30 mismatch samples at each of slow, fast and ff at -40 C (`make mismatch`, schematic, in `doc/runs/mismatch.md`). In that run f0 at ff and -40 C reached 1.112 MHz, above 1.08 MHz, at the code searched at 27 C. The crossings outside these corners are in `doc/runs/crossings.md` (schematic). At ss, 1.08 V and 85 C, f0 falls to 0.918 MHz there, so a part that runs hot at low supply needs the next code. The largest noise sources at the fast corner are in `doc/runs/noise_fast.md` (schematic).

![Transimpedance at tt, slow and fast](transimpedance.png)

![Input-referred noise](noise.png)

![f0 of each code that the trim search ran](trim_codes.png)

## Power-down and wake

While PD is high, every branch is cut, OUT is held at VSS, and a keeper of a few nanoamperes holds IIN within 10 mV of its running level (`tclsh tcl/review.tcl keeper`, schematic, in `doc/runs/keeper_level.md`), so the input's DC block stays charged through a sleep of any length. After PD falls, self-ending boosts bring n2 and the filtered bias lines back to their levels, and the tone at OUT is within 1 dB of its settled amplitude after the wake-up times of the table.

After the supply comes up, hold PD high until the DC block has charged: 9.4 ms at tt, 10.6 ms at slow and 3.3 ms at fast for a 1 nF block (`tclsh tcl/review.tcl supplyup`, schematic, in `doc/runs/supply_up.md`). A wake with the block 100 mV away from its level takes 105 to 142 us at tt, and 170 us with a block never charged (`doc/runs/long_sleep.md`, schematic).

![Wake after 100 us asleep](wake.png)

![Wake after a sleep of any length](wake_long_sleep.png)

## Model

The Verilog-A model `va/buglif.va` is the core as built on six nodes (IIN, n1, n2, N4, x and n3) with its conductances and couplings, the buffer's gain and pole into its load, and a wake state that settles in first order towards 1 while PD is low and towards 0 while it is high, scaling the output. Its parameters come from block runs at each corner: the admittances of the core's nodes at 1 MHz at the operating point of code 6, the cap_cmim instances of the netlist (C1 and C2), the buffer alone into 0.5 pF, and the wake transient at code 6. Build it with `make va`, which compiles it with OpenVAF and prints its gap to the transistors at one corner.

| Gap at code 6, model against extracted layout | tt | slow | fast |
|---|---|---|---|
| Peak transimpedance (limit 1 dB) | 0.038 dB | 0.047 dB | 0.030 dB |
| f0 | -0.11 % | -0.08 % | -0.12 % |
| Q | 0.81 % | 0.86 % | 0.73 % |

The model's Q at code 6 is 3.12, 3.15 and 2.89 (model). Its wake time equals the macro's by construction, because tau_wake is set from the macro's settling time at each corner. Every parameter per corner is in `doc/runs/model.md`, from the sign-off run.

![Model against the transistors at code 6](model.png)

## Area

| Cell | Area | Size |
|---|---|---|
| buglif_core | 24,003 um^2 | 298.5 x 80.4 um |
| buglif_trim | 4,044 um^2 | 55.1 x 73.4 um |
| buglif_bias | 12,665 um^2 | 171.8 x 73.7 um |
| buglif_buf | 555 um^2 | 32.2 x 17.2 um |
| buglif_pd | 44,692 um^2 | 290.9 x 153.6 um |

The areas are the bounding boxes of the drawn cells, as the sign-off run of each cell's own configuration reports them. The five cells take 85,959 um^2 in all, well above the target of 0.015 mm^2 for the whole macro, and the power-down cell alone takes about half of it, because its keeper reference holds gates of 260 and 200 um. The cells are not yet placed together, so the macro has no bounding box of its own yet. The drawings are in `doc/layout.md`.
