# Buglif

Buglif is a 1 MHz low-IF channel filter hard macro for a duty-cycled 2.4 GHz receiver on IHP SG13G2. It takes the current of a passive mixer, band-passes it in a MOS-only transimpedance biquad, and returns a voltage into a 0.5 pF ADC input. Four saturated sg13_lv transistors (M1 to M4) set both poles through their gm against two cap_cmim capacitors, after the core of Fig. 1d in Cevik et al., "Transimpedance type MOS-C bandpass analog filter core circuits" (Analog Integrated Circuits and Signal Processing 106(3), 2021, Section 3). A common-gate stage isolates the core from the 50 kOhm source, a constant-gm bias on rppd and a 4-bit trim mirror set every gm, a PMOS follower drives the output, and a power-down pin cuts every branch.

```
              +------------------------------- buglif ---------------------------------+
 IIN ---------+--> buglif_core: common gate -> n1 -> M1..M4, C1, C2 -> N4 --+             |
              |        ^ VBN, VBP (filtered locally)                        |             |
 TRIM[3:0] ---+--> buglif_trim: I_T = IU x (11 + code) <-- IREF -- buglif_bias     v     |
              |                                    (beta multiplier on rppd,  buglif_buf --+--> OUT
 PD ----------+--> buglif_pd: PDB, IIN keeper       static start-up)        (PMOS follower) |   0.5 pF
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

The figures below come from the run `make signoff` of 2026-12-24 (`signoff run` on every configuration in `signoff/`), with every block as extracted from its drawing (Magic, with parasitic capacitance). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs rppd and cap_cmim) and fast (ff, 1.32 V, 85 C, bcs). The trim code is searched at 1.2 V and 27 C on each process and held at the corner: 7 at tt, 12 at slow and 2 at fast. Every configuration ends in SIGNOFF PASS.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| f0 after trim | 0.92 to 1.08 MHz | 1.015 | 1.029 | 0.950 | extracted layout | met |
| f0 after trim, stretch | 0.95 to 1.05 MHz | 1.015 | 1.029 | 0.94995 | extracted layout | missed at fast by 0.05 kHz, pending |
| Q | 2.5 to 3.8 | 3.13 | 3.27 | 2.74 | extracted layout | met |
| Q, 30 mismatch samples at tt | 2.5 to 3.8 | 3.00 to 3.22 | | | extracted layout | met |
| Peak transimpedance | 86 dBohm or more | 102.5 | 102.4 | 102.0 | extracted layout | met |
| Input-referred noise at f0 | 3 pA/rtHz or less | 2.47 | 2.16 | 2.73 | extracted layout | met |
| Wake-up from PD after 100 us asleep | 15 us or less | 6.9 | 9.2 | 5.3 | extracted layout | met |
| Wake-up after a sleep of any length | 15 us or less | 6.4 | 8.3 | 5.3 | extracted layout | met |
| Active supply current, code 15 | 24 uA or less | 22.0 | | | extracted layout | met |
| Power-down current | 40 nA or less | | | 23.2 | extracted layout | met |
| THD, 100 nA at f0, stretch | -30 dBc or better | -33.2 | -30.3 | -38.3 | extracted layout | met |
| Tone at f0 after a wake, typical | 2 mV or more | 13.4 | | | extracted layout | met |
| Tone at f0 after a wake | 2 mV or more | 13.4 | 14.6 | 11.3 | extracted layout | met |
| Ringing 10 us after a step | -40 dB or less | -72.3 | -65.7 | -79.2 | extracted layout | met |
| Bias start-up | 5 us or less | 0.27 | 0.49 | 0.17 | extracted layout | met |
| Model against transistors, gap of the peaks at code 6 | 1 dB or less | 0.038 | 0.047 | 0.030 | model against extracted layout | met |
| Model Q at code 6 (`model_q`, own row) | 2.5 to 3.8 | 3.12 | 3.15 | 2.89 | model | met |
| Core Q alone, ideal line currents | 2.5 to 3.8 | 3.16 | 3.29 | 2.90 | extracted core (`signoff/buglif_core.toml`) | met |
| Trim current, code 15 over code 0 | 2.293 to 2.435 | 2.348 | 2.350 | 2.346 | extracted trim (`signoff/buglif_trim.toml`) | met |
| Buffer gain into 0.5 pF at 1 MHz | 0.891 or more | 0.989 | 0.990 | 0.988 | extracted buffer (`signoff/buglif_buf.toml`) | met |
| Bias reference current | 0.471 to 0.529 uA | 0.500 | | | extracted bias (`signoff/buglif_bias.toml`) | met |
| Power-down cell asleep, code 15 | 20 nA or less | | | 12.5 | extracted power-down cell (`signoff/buglif_pd.toml`) | met |

The supply current at the code searched at tt (code 7) is 16.1 uA, read from the operating point of the trim bench's response run at tt in the same run, against about 12 uA in the specification's description. The planted faults are caught: the start-up device left open in the bias (row `startup`), C2 drawn at half its area in the core (row `model_q`, where the model's Q rises to 4.25 at tt, 4.37 at slow and 3.70 at fast in the fault's run), and a crossed unit in the core and in the trim mirror (LVS of their own configurations). Buglif has no logic, so there is no logic bench, OpenROAD flow or logic fault.

The model's gaps to the transistors at code 6 (`doc/runs/model.md`, from the same run) are 0.03 to 0.05 dB in peak, -0.08 to -0.12 % in f0 and 0.7 to 0.9 % in Q. Its parameters come from block runs at each corner: the admittances of the core's nodes at 1 MHz at its operating point, the cap_cmim instances of the netlist, the buffer alone into 0.5 pF and the wake transient at code 6. The model's wake time equals the macro's by construction, since tau_wake is set from the macro's settling time.

`signoff/pending` lists what is still open: the stretch row of f0 within 5 % at fast (0.94995 MHz, the search at 27 C picks code 2 and f0 falls by 2.8 % to 85 C and 1.32 V), and the area of the macro against the plan's target of 0.015 mm^2.

The mismatch runs at slow, fast and ff at -40 C (`make mismatch`, schematic netlists, 30 samples each) are in `doc/runs/mismatch.md` (every sample gives figures, one at slow with its operating point at a relative tolerance of 1e-3, and f0 reaches 1.112 MHz at ff and -40 C, a point that the specification does not state), the crossings (`make crossings`, schematic) in `doc/runs/crossings.md`, and the review runs (`make review`, schematic) in `doc/runs/`. The crossings run gives f0 of 0.918 MHz at ss, 1.08 V and 85 C with the code searched on the schematic, below the 0.92 MHz limit, which the specification states at tt, slow and fast only. The review table is `doc/design_review.rst`, the design failures are in `doc/failures.md`, and the datasheet is `doc/datasheet.md`.

| Drawn cell | Area | Drawing script |
|---|---|---|
| buglif_core | 24,003 um^2 | `layout/buglif_core.tcl` |
| buglif_trim | 4,044 um^2 | `layout/buglif_trim.tcl` |
| buglif_bias | 12,665 um^2 | `layout/buglif_bias.tcl` |
| buglif_buf | 555 um^2 | `layout/buglif_buf.tcl` |
| buglif_pd | 44,692 um^2 | `layout/buglif_pd.tcl` |

The five cells take 85,959 um^2 in all, against the plan's target of 0.015 mm^2 for the whole macro, and they are not yet placed together in one layout, so the macro has no bounding box of its own. `doc/layout.md` describes the drawings.

### Exceptions

- The core's LVS does not compare the well diodes of the isolated p-wells of M1 and of M4 with MSHIFT, because signoff's netlist reader does not know the kit's `isolbox`. The wells are ports of the core (n1 and x), and the kit's `isolbox` models at the drawn sizes sit in `spice/buglif.spice`, so every bench simulates the diodes.
- At slow, no DC operating point with PD high converges on the extracted core. The wake bench then takes the state after a sleep of 1 s, checked to have settled, as the state of a long sleep, and prints which state it used.
- At slow with every block extracted, Newton finds no operating point at a relative tolerance of 1e-4. The function, step and THD decks run at ngspice's default of 1e-3, and the response bench falls back to 1e-3 after its other ways and prints the tolerance that it met.

### Condition of use

After the supply comes up, hold PD high until the input's DC block has charged to its level: 9.4 ms at tt, 10.6 ms at slow and 3.3 ms at fast for the 1 nF block of the testbench (`tclsh tcl/review.tcl supplyup`, schematic, in `doc/runs/supply_up.md`). A wake before then takes up to 170 us at tt. Once charged, the keeper holds the block through a sleep of any length.

## Running it

You need the tools of this machine: ngspice 45, xschem, Magic, Netgen, OpenVAF, KLayout's Python module (`$PYTHON_EXE`), Tcl 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default), and `signoff`. `signoff` is a tool that the project needs, and it judges the design; its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the main job, the trim search and the filter response at one corner, on the schematic netlists:

```
make sim CORNER=ss TEMP=-40 VDD=1.08
```

It netlists the schematics, searches the code at 1.2 V and 27 C on that process and prints the code, f0, Q, the peak transimpedance and the input-referred noise from `.noise`. The other targets are:

| Target | What it does |
|---|---|
| `make wake` | wake-up time at one corner (`CORNER`, `TEMP`, `VDD`), schematic |
| `make layout` | draws every block from its Magic script into `build/layout`, and signs off nothing |
| `make va` | builds the Verilog-A model with OpenVAF and prints its gap to the transistors at one corner (`CORNER`, `TEMP`, `VDD`), schematic |
| `make core-lvs` | draws, then runs DRC, LVS, extraction and the block's own row through `signoff run` on each configuration of kind analog |
| `make rules` | measures LU.b and the wide-line spacing rules on every drawn cell with `layout/rules.py` |
| `make plots` | writes the PNG of each drawn cell into `doc/`, and plots the transimpedance, the noise spectrum, f0 against the code and the wake from the trim, wake and model benches' data of one run (`RUN`, by default the sign-off run in `build/signoff/buglif`; `MODEL=none` leaves the model out), as listed in `doc/plots.md`. It needs gnuplot (`gnuplot-nox`), and CI does not run it |
| `make trim`, `make review`, `make crossings` | repeat the records of `doc/trim_codes.md` and `doc/runs/` |
| `make mismatch` | 30 mismatch samples at slow, fast and ff at -40 C into `doc/runs/mismatch.md`; about 45 minutes on three cores, outside CI |
| `make signoff` | draws, then runs `signoff run` on every configuration in `signoff/` |

Run the tests and the sign-off:

```
make test
```

It builds the netlists, runs the tcltest files of the measurement procedures and of the rule script, measures the two rules on the drawn cells and runs `signoff run` on each configuration in `signoff/`. `.ci/run` installs what it needs and calls it. On 8 cores a run in a fresh clone took 16 minutes (2026-12-24), with every block drawn and extracted.
