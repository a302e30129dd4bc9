# Buglif datasheet

Buglif is a current-in, voltage-out band-pass filter centred on 1.00 MHz for the low-IF path of a duty-cycled 2.4 GHz receiver on IHP SG13G2. You connect the passive mixer's output to IIN through its DC block, set the trim code of your process corner on TRIM0 to TRIM3, and read the band-passed voltage at OUT with a 0.5 pF ADC input.

Every figure here comes from the schematic netlists (xschem leaf cells with estimated wire loads), because nothing is drawn yet. Each figure names its run; the sign-off figures come from `signoff run signoff/buglif.toml` of 2026-12-24.

## Operation

The mixer current enters the source of a common-gate device (MCG) whose drain is n1, the input node of the biquad. M1 (isolated p-well, body at n1) and M3 turn the voltages between n1, n2 and N4 into currents, M2 takes the voltage of C1 at N4 back to n2, and M4 with the level shift MSHIFT holds the drain of M1 on a copy of n2. The transfer to N4 is Zt = alpha sC2 / (s^2 C1 C2 + s C2 gm2 + gm1 gm2), with alpha = Rs / (Rs + 1/gm_cg), so f0 follows sqrt(gm1 gm2 / (C1 C2)) and the peak is alpha/gm2. A PMOS source follower copies N4 to OUT.

A constant-gm beta multiplier on rppd sets the reference current, so every gm follows 1/R of rppd. The trim mirror scales it to I_T = IU x (11 + code), and the core regenerates filtered lines from I_T for the n2 source, the input sink, the n1 source, the N4 sink and the common-gate gate.

| Pin | Direction | Description |
|---|---|---|
| IIN | input | Mixer current through its DC block. IIN sits at 0.19 to 0.35 V (schematic, `tclsh tcl/review.tcl nodes`). |
| OUT | output | Band-passed voltage into 0.5 pF, at 0.50 to 0.80 V DC (schematic, `tclsh tcl/review.tcl nodes`). Held at VSS in power-down. |
| PD | input | 1 powers down, 0 runs. |
| TRIM0..TRIM3 | input | f0 code, TRIM3 is the MSB. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

## Trim

Choose the code at 1.2 V and 27 C for your process corner (`make trim`, recorded in `doc/trim_codes.md`): 6 at tt, 11 at ss with high rppd and cap_cmim, 3 at ff with low rppd and cap_cmim. One code step moves f0 by 2.6 to 7.1 % at tt (`tclsh tcl/review.tcl codes`, in `doc/runs/trim_sweep.md`), and the 16 codes span 0.71 to 1.32 MHz there.

## Characteristics

| Parameter | Condition | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| f0 | code held from 27 C and 1.2 V | 0.985 | 1.019 | 0.998 | MHz |
| Q | | 3.18 | 3.38 | 3.03 | |
| Peak transimpedance | OUT over source current | 103.3 | 103.0 | 103.3 | dBohm |
| Input-referred noise at f0 | source resistor included | 2.33 | 2.08 | 2.61 | pA/rtHz |
| Wake-up | PD falling to a tone within 1 dB | 10.7 | 11.8 | 7.5 | us |
| Tone at OUT | 100 nA at f0 after a wake | 14.6 | 15.6 | 13.9 | mV |
| THD | 100 nA peak at f0 | -28.7 | -25.3 | -31.8 | dBc |
| Supply current | code 15 | 19.8 | | | uA |
| Power-down current | | | | 13.5 | nA |

Slow is ss at 1.08 V and -40 C with high rppd and cap_cmim, fast is ff at 1.32 V and 85 C with low ones. Q ranged from 3.01 to 3.40 over 30 mismatch samples at tt. The crossings outside these corners (sf and fs, each process at the other end of the temperature range, both ends of the supply at tt) met every row (`make crossings`, in `doc/runs/crossings.md`). The largest noise sources at the fast corner are the n2 source and M2 (`doc/runs/noise_fast.md`). After a sleep that leaves the input's DC block 100 mV away from its working level, the wake takes 115 to 160 us (`doc/runs/long_sleep.md`); this case is still open.

## Area

Nothing is drawn yet. The cap_cmim capacitors alone take 8,670 um^2, summed from the sizes in the schematics: C1 (2.0 pF), C2 (0.8 pF), five 2 pF line filters in the core and three small start-up capacitors in the bias.
