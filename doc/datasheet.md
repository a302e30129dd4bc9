# Buglif datasheet

Buglif is a current-in, voltage-out band-pass filter centred on 1.00 MHz for the low-IF path of a duty-cycled 2.4 GHz receiver on IHP SG13G2. You connect the passive mixer's output to IIN through its DC block, set the trim code of your process corner on TRIM0 to TRIM3, and read the band-passed voltage at OUT with a 0.5 pF ADC input.

The sign-off figures come from `signoff run signoff/buglif.toml` of 2026-12-24, with the core and the trim mirror extracted from their drawings and the bias, the buffer and the power-down cell as schematic netlists with estimated wire loads. Every other figure names its run and its netlists.

## Operation

The mixer current enters the source of a common-gate device (MCG) whose drain is n1, the input node of the biquad. M1 (isolated p-well, body at n1) and M3 turn the voltages between n1, n2 and N4 into currents, M2 takes the voltage of C1 at N4 back to n2, and M4 with the level shift MSHIFT holds the drain of M1 on a copy of n2. The transfer to N4 is Zt = alpha sC2 / (s^2 C1 C2 + s C2 gm2 + gm1 gm2), with alpha = Rs / (Rs + 1/gm_cg), so f0 follows sqrt(gm1 gm2 / (C1 C2)) and the peak is alpha/gm2. A PMOS source follower copies N4 to OUT.

A constant-gm beta multiplier on rppd sets the reference current, so every gm follows 1/R of rppd. The trim mirror scales it to I_T = IU x (11 + code), and the core regenerates filtered lines from I_T for the n2 source, the input sink, the n1 source, the N4 sink and the common-gate gate.

| Pin | Direction | Description |
|---|---|---|
| IIN | input | Mixer current through its DC block. IIN sits at 0.18 to 0.34 V (schematic, `tclsh tcl/review.tcl nodes`). |
| OUT | output | Band-passed voltage into 0.5 pF, at 0.49 to 0.79 V DC (schematic, `tclsh tcl/review.tcl nodes`). Held at VSS in power-down. |
| PD | input | 1 powers down, 0 runs. |
| TRIM0..TRIM3 | input | f0 code, TRIM3 is the MSB. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

## Trim

Choose the code at 1.2 V and 27 C for your process corner. On the extracted core the sign-off run searched 7 at tt, 12 at ss with high rppd and cap_cmim, and 3 at ff with low rppd and cap_cmim. On the schematic netlists the codes are 4, 9 and 1 (`tclsh tcl/review.tcl nodes`), because the drawing adds capacitance to the core nodes. The step sizes of the code at tt are in `doc/runs/trim_sweep.md`.

## Characteristics

| Parameter | Condition | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| f0 | code held from 27 C and 1.2 V | 1.013 | 1.029 | 0.991 | MHz |
| Q | | 3.14 | 3.25 | 2.88 | |
| Peak transimpedance | OUT over source current | 102.6 | 102.4 | 102.3 | dBohm |
| Input-referred noise at f0 | source resistor included | 2.46 | 2.15 | 2.76 | pA/rtHz |
| Wake-up | after 100 us asleep, PD falling to a tone within 1 dB | 4.9 | 9.2 | 5.6 | us |
| Wake-up | after a sleep of any length | 5.9 | 7.8 | 5.0 | us |
| Tone at OUT | 100 nA at f0 after a wake | 13.6 | 14.6 | 12.2 | mV |
| THD | 100 nA peak at f0 | -33.0 | -30.4 | -37.0 | dBc |
| Supply current | code 15 | 22.0 | | | uA |
| Power-down current | | | | 23.1 | nA |

Slow is ss at 1.08 V and -40 C with high rppd and cap_cmim, fast is ff at 1.32 V and 85 C with low ones. Q ranged from 3.06 to 3.20 over 30 mismatch samples at tt (sign-off run), and from 2.84 to 3.60 over the samples at slow, fast and ff at -40 C (`make mismatch`, schematic, in `doc/runs/mismatch.md`). In that run f0 at ff and -40 C reached 1.112 MHz, above 1.08 MHz, at the code searched at 27 C. The crossings outside these corners are in `doc/runs/crossings.md` (schematic). At ss, 1.08 V and 85 C, f0 falls to 0.918 MHz there, so a part that runs hot at low supply needs the next code. The largest noise sources at the fast corner are in `doc/runs/noise_fast.md`.

## Power-down and wake

While PD is high, every branch is cut and a keeper of a few nanoamperes holds IIN within 10 mV of its running level (`tclsh tcl/review.tcl keeper`, schematic, in `doc/runs/keeper_level.md`), so the input's DC block stays charged through a sleep of any length. After PD falls, self-ending boosts bring n2 and the filtered bias lines back to their levels.

After the supply comes up, hold PD high until the DC block has charged: 9.4 ms at tt, 10.6 ms at slow and 3.3 ms at fast for a 1 nF block (`tclsh tcl/review.tcl supplyup`, schematic, in `doc/runs/supply_up.md`). A wake with the block 100 mV away from its level takes 105 to 142 us at tt, and 170 us with a block never charged (`doc/runs/long_sleep.md`).

## Area

The core takes 24,003 um^2 and the trim mirror 4,044 um^2 as drawn (`signoff/buglif_core.toml` and `signoff/buglif_trim.toml`). The bias, the buffer and the power-down cell are not drawn yet.
