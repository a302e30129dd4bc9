# Buglif

Buglif is a 1 MHz low-IF channel filter hard macro for a duty-cycled 2.4 GHz receiver on IHP SG13G2. It takes the current of a passive mixer, band-passes it in a MOS-only transimpedance biquad, and returns a voltage into a 0.5 pF ADC input. Four saturated sg13_lv transistors (M1 to M4) set both poles through their gm against two cap_cmim capacitors, after the core of Fig. 1d in Cevik et al., "Transimpedance type MOS-C bandpass analog filter core circuits" (Analog Integrated Circuits and Signal Processing 106(3), 2021, Section 3). A common-gate stage isolates the core from the 50 kOhm source, a constant-gm bias on rppd and a 4-bit trim mirror set every gm, a PMOS follower drives the output, and a power-down pin cuts every branch.

```
              +------------------------------- buglif ---------------------------------+
 IIN ---------+--> buglif_core: common gate -> n1 -> M1..M4, C1, C2 -> N4 --+             |
              |        ^ VBN, VBP (filtered locally)                        |             |
 TRIM[3:0] ---+--> buglif_trim: I_T = IU x (11 + code) <-- IREF -- buglif_bias     v     |
              |                                    (beta multiplier on rppd,  buglif_buf --+--> OUT
 PD ----------+--> buglif_pd: PDB, hold of N4       static start-up)        (PMOS follower) |   0.5 pF
 VDD, VSS ----+------------------------------------------------------------------------------+
```

| Pin | Direction | Description |
|---|---|---|
| IIN | input | Mixer current. The macro sets the DC level of IIN; the source carries no DC current. |
| OUT | output | Band-passed voltage into 0.5 pF, held at VSS in power-down. |
| PD | input | 1 powers the macro down. CMOS level, static. |
| TRIM0..TRIM3 | input | f0 code, binary, TRIM3 is the MSB. Static while the macro runs. |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C. |

## Results

Every figure below comes from the schematic netlists (xschem leaf cells with estimated wire loads, no layout yet), from the run `signoff run signoff/buglif.toml` of 2026-12-24. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs rppd and cap_cmim) and fast (ff, 1.32 V, 85 C, bcs). The trim code is searched at 1.2 V and 27 C on each process and held at the corner: 6 at tt, 11 at slow, 3 at fast.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| f0 after trim | 0.92 to 1.08 MHz | 0.985 | 1.019 | 0.998 | met |
| f0 after trim, stretch | 0.95 to 1.05 MHz | 0.985 | 1.019 | 0.998 | met |
| Q | 2.5 to 3.8 | 3.18 | 3.38 | 3.03 | met |
| Q, 30 mismatch samples at tt | 2.5 to 3.8 | 3.01 to 3.40 | | | met |
| Peak transimpedance | 86 dBohm or more | 103.3 | 103.0 | 103.3 | met |
| Input-referred noise at f0 | 3 pA/rtHz or less | 2.33 | 2.08 | 2.61 | met |
| Wake-up from PD | 15 us or less | 10.7 | 11.8 | 7.5 | met |
| Active supply current, code 15 | 24 uA or less | 19.8 | | | met |
| Power-down current | 40 nA or less | | | 13.5 | met |
| THD, 100 nA at f0, stretch | -30 dBc or better | -28.7 | -25.3 | -31.8 | missed (stretch) |
| Tone at f0 after a wake, typical | 2 mV or more | 14.6 | | | met |
| Tone at f0 after a wake | 2 mV or more | 14.6 | 15.6 | 13.9 | met |
| Ringing 10 us after a step | -40 dB or less | -71.7 | -66.6 | -78.1 | met |
| Bias start-up | 5 us or less | 0.21 | 0.40 | 0.14 | met |
| Model against transistors | 1 dB or less | | | | pending: no model yet |

The verdict of that run is SIGNOFF OPEN: every row is met on the schematic but the gap of the Verilog-A model, which is not built yet. `signoff/pending` lists it with every part not built yet (the model, the drawn core and trim mirror, two planted faults, the own rule checks) and the open case of a wake after a long sleep. The records of the review runs are in `doc/runs/`, the trim codes in `doc/trim_codes.md`, the review table in `doc/design_review.rst` and the design failures in `doc/failures.md`.

## Running it

You need the tools of this machine: ngspice 45, xschem, Tcl 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), and `signoff`. `signoff` is a tool that the project needs, and it judges the design; its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the main job, the trim search and the filter response at one corner:

```
make sim CORNER=ss TEMP=-40 VDD=1.08
```

It netlists the schematics, searches the code at 1.2 V and 27 C on that process and prints the code, f0, Q, the peak transimpedance and the input-referred noise from `.noise`. `make wake CORNER=ff TEMP=85 VDD=1.32` prints the wake-up time, `make trim` records the codes of the three process corners in `doc/trim_codes.md`, `make crossings` and `make review` repeat the recorded runs of `doc/runs/`.

Run the tests and the sign-off:

```
make test
```

It builds the netlists, runs the tcltest files of the measurement procedures and runs `signoff run` on each configuration in `signoff/`. `.ci/run` calls it; on 8 cores a run in a fresh clone took 150 s.
