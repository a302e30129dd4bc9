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

The figures below come from `make signoff` of 2026-12-25 on the cells of commit afc7978 (the sign-off run of afc7978; `signoff run` on each configuration in `signoff/`), with every block as extracted from its drawing (Magic, with parasitic capacitance), unless the Source column says otherwise. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs rppd and cap_cmim) and fast (ff, 1.32 V, 85 C, bcs). The trim code is searched at 1.2 V and 27 C on each process and held at the corner: 7 at tt, 12 at slow and 3 at fast. In the CI run on commit c439ed7, `signoff/buglif.toml` ends in SIGNOFF OPEN, because the two supply-up rows miss at slow and stand in the pending list, and the five cell configurations end in SIGNOFF PASS. The `make signoff` run itself ended in SIGNOFF FAIL for one item only: `signoff/pending` still listed the row `q_held_slow`, which that run met, and the row has since been removed. Its loop then stopped, so the rows of the five cell configurations (core Q alone, trim span, buffer gain, bias current, power-down cell asleep) come from `signoff run` on each of them, run by hand on the same cells afterwards; the CI run gave the same verdicts. The wake bench runs for 600 us after PD falls, past the end of the wake window, and its own rows hold the wake at two crossings of supply and temperature and the window's end to one edge.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| f0 after trim | 0.92 to 1.08 MHz | 0.996 | 0.974 | 0.979 | extracted layout | met |
| f0 after trim, stretch | 0.95 to 1.05 MHz | 0.996 | 0.974 | 0.979 | extracted layout | met |
| Q | 2.5 to 3.8 | 3.08 | 2.79 | 2.99 | extracted layout | met at these corners; missed at ss, 1.08 V, 85 C (below), pending |
| Q, 30 mismatch samples at tt, code searched for each sample | 2.5 to 3.8 | 2.94 to 3.17 | | | extracted layout | met |
| Q, 60 mismatch samples at slow, the corner's code held (`q_held_slow`, own row) | 2.5 to 3.8 | | 2.507 to 3.028 | | extracted layout | met |
| Q, 30 mismatch samples, the corner's code held (`q_held`, own row) | 2.5 to 3.8 | 2.89 to 3.22 | | 2.88 to 3.12 | extracted layout | met |
| Peak transimpedance | 86 dBohm or more | 101.9 | 101.2 | 101.8 | extracted layout | met |
| Input-referred noise at f0 | 3 pA/rtHz or less | 2.56 | 2.14 | 2.94 | extracted layout | met |
| Wake-up from PD after 100 us asleep | 15 us or less | 7.5 | 11.8 | 6.1 | extracted layout | met |
| Falling edges of the wake window in the 600 us after PD falls (`wake_window`, own row) | one | 1 | 1 | 1 | extracted layout | met |
| The same after a sleep of any length (`wake_window_long_sleep`, own row) | one | 1 | 1 | 1 | extracted layout | met |
| Wake-up after a sleep of any length | 15 us or less | 6.0 | 12.3 | 7.1 | extracted layout | met |
| Wake-up after supply-up, PD falling 500 us after the ramp (`wake_supply_up`, own row) | 15 us or less | 11.0 | 219.6 | 6.1 | extracted layout | missed at slow and at three -40 C crossings (below), pending |
| Start with PD low after supply-up (`start_pd_low`, own row) | 100 us or less | 85.8 | 156.5 | 92.4 | extracted layout | missed at slow and at three -40 C crossings (below), pending |
| Active supply current, code 15 | 24 uA or less | 13.8 | | | extracted layout | met |
| Supply current at the searched code (`idd_nominal`, own row) | 12 uA or less | 10.27 | | | extracted layout | met |
| Power-down current, code 15 | 40 nA or less | | | 30.6 | extracted layout | met |
| THD, 100 nA at f0, stretch | -30 dBc or better | -32.6 | -27.4 | -37.2 | extracted layout | missed at slow, pending |
| Tone at f0 after a wake, typical | 2 mV or more | 12.7 | | | extracted layout | met |
| Tone at f0 after a wake | 2 mV or more | 12.7 | 12.6 | 12.0 | extracted layout | met |
| Ringing 10 us after a step | -40 dB or less | -67.3 | -64.3 | -71.2 | extracted layout | met |
| Bias start-up | 5 us or less | 0.22 | 1.23 | 0.15 | extracted layout | met |
| Model against transistors, gap of the peaks at code 6 | 1 dB or less | 0.0358 | 0.0287 | 0.0353 | model against extracted layout | met |
| Model Q at code 6 (`model_q`, own row) | 2.5 to 3.8 | 3.04 | 2.52 | 3.20 | model | met |
| Core Q alone, ideal line currents | 2.5 to 3.8 | 3.07 | 2.69 | 2.95 | extracted core (`signoff/buglif_core.toml`) | met |
| Trim current, code 15 over code 0 | 2.293 to 2.435 | 2.345 | 2.348 | 2.343 | extracted trim (`signoff/buglif_trim.toml`) | met |
| Buffer gain into 0.5 pF at 1 MHz | 0.891 or more | 0.985 | 0.988 | 0.981 | extracted buffer (`signoff/buglif_buf.toml`) | met |
| Bias reference current | 0.471 to 0.529 uA | 0.497 | | | extracted bias (`signoff/buglif_bias.toml`) | met |
| Power-down cell asleep, code 15 | 20 nA or less | | | 15.1 | extracted power-down cell (`signoff/buglif_pd.toml`) | met |

Two own rows hold the wake after 100 us asleep at crossings of supply and temperature where the wake window closes last and first (wake bench, same run, extracted): 8.1 us at tt, 1.08 V and -40 C (`wake_tt_cold_low`) and 12.5 us at ss with wcs passives, 1.08 V and 85 C (`wake_ss_hot_low`), against 15 us, and the window closes in one edge at both (`wake_window_tt_cold_low`, `wake_window_ss_hot_low`). The window closes 159.8, 250.4 and 37.9 us after PD falls at tt, slow and fast, 243.7 us and 91.3 us at those two crossings.

The specification chooses one code per process corner. Two own rows therefore run Q over mismatch samples that all hold the code searched on the corner's process without mismatch (held bench, same run, extracted): over 60 samples at slow Q runs from 2.507 to 3.028 (mean 2.772, sigma 0.115), over 30 at tt from 2.89 to 3.22 (sigma 0.083) and over 30 at fast from 2.88 to 3.12 (sigma 0.052). The lowest sample at slow lies 0.007 inside the limit. With the code held, f0 spreads from 0.801 to 1.093 MHz at slow, 0.877 to 1.076 MHz at tt and 0.889 to 1.038 MHz at fast; the specification's f0 row is a corner row, and the mismatch record below, which searches the code for each sample, shows the spread after a per-die trim.

The planted faults are caught: the start-up device left open in the bias (row `startup`), C2 drawn at half its area in the core (row `model_q`), and a crossed unit in the core and in the trim mirror (LVS of their own configurations). Buglif has no logic, so there is no logic bench, OpenROAD flow or logic fault.

`signoff/pending` lists what is still open, with the figures: the two supply-up rows, missed at slow and at the -40 C crossings of tt and ff at 1.08 V and of ss at 1.32 V, where the fast charge leaves the DC block high after the ramp (at slow because the keeper's reference settles from above and the fast charge follows it; five attempts in `doc/failures.md`); the stretch row of THD at slow; the aim of 3 % for f0 over supply and temperature at a fixed code (4.53 %, 3.21 % and 6.53 % at tt, ss and ff, schematic drift record); the keeper's held level, which lies up to 18.6 mV off IIN's running level at ss and 85 C against the 10 mV of the plan (schematic keeper record); a Q of 2.29 and noise of 3.001 pA/rtHz at the crossing of ss, 1.08 V and 85 C (crossings record, extracted cells), where the Q row of the specification, which binds at every corner of its supply and temperature ranges, is missed; the plan's budget for Q of 8 % over the corners and 5 % for three sigma of mismatch, against 9.3 % from tt to slow and 12.5 % for three sigma at slow with the code held, although every sample meets the Q rows; two of the 90 samples of the mismatch record outside the f0 row, one of them at slow beyond the top code; and the area of the five cells against the plan's target.

Records outside the sign-off, each naming its netlists in its header: the mismatch runs at slow, fast and ff at -40 C (`make mismatch CELLS_FROM=build/extracted`, extracted cells, 30 samples each) in `doc/runs/mismatch.md`, where every sample finds its code, Q lies between 2.558 and 3.144 and f0 between 0.887 and 1.088 MHz, two samples outside the f0 row (one at slow beyond the top code, one at ff and -40 C); the crossings (`make crossings CELLS_FROM=build/extracted`, extracted cells) in `doc/runs/crossings.md`, where the wake window closes in one edge and the wake stays within 12.45 us at all ten points; IIN's level against the code (`tclsh tcl/review.tcl levels`, schematic) in `doc/runs/iin_level.md`, within 0.80, 0.80 and 0.54 mV over the 16 codes at tt, slow and fast; and the other review runs (`make review`, schematic) in `doc/runs/`. The review table is `doc/design_review.rst`, the design failures are in `doc/failures.md`, and the datasheet is `doc/datasheet.md`.

| Drawn cell | Area | Drawing script |
|---|---|---|
| buglif_core | 37,168 um^2 | `layout/buglif_core.tcl` |
| buglif_trim | 4,599 um^2 | `layout/buglif_trim.tcl` |
| buglif_bias | 10,671 um^2 | `layout/buglif_bias.tcl` |
| buglif_buf | 492 um^2 | `layout/buglif_buf.tcl` |
| buglif_pd | 35,372 um^2 | `layout/buglif_pd.tcl` |

The areas are those that `signoff run` reports for each cell's configuration in the same run. The five cells take 88,303 um^2 in all, against the plan's target of 0.015 mm^2 for the whole macro, and they are not yet placed together in one layout, so the macro has no bounding box of its own. `doc/layout.md` describes the drawings.

### Exceptions

- The core's LVS does not compare the well diodes of the isolated p-wells of M1 and of M4 with MSHIFT, because signoff's netlist reader does not know the kit's `isolbox`. The wells are ports of the core (n1 and x), and the kit's `isolbox` models at the drawn sizes sit in `spice/buglif.spice`, so every bench simulates the diodes.
- At slow, no DC operating point with PD high converges on the extracted core. The wake bench then takes the state after a sleep of 1 s, checked to have settled, as the state of a long sleep, and prints which state it used.
- Where Newton finds no operating point, the function, step and THD decks fall back to ngspice's transient operating point run for 3 ms, so that the DC block reaches its level, and the response bench falls back to a relative tolerance of 1e-3 after its other ways and prints the tolerance that it met. Every deck prints 15 digits, since ngspice places some time points femtoseconds apart.

### First wake after supply-up

The first wake after supply-up and the start with PD low miss their rows at slow (result rows above) and at the -40 C crossings of tt and ff at 1.08 V and of ss at 1.32 V, because on the extracted cells the fast charge leaves the DC block high after the ramp. The macro has no condition of use that meets 15 us for the first wake at every corner: a longer hold with PD high does not bring the block down in time. The datasheet's section "Power-down and wake" gives the figures and their runs, and both rows stay in `signoff/pending`. Once charged, the keeper holds the block through a sleep of any length.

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
| `make trim`, `make review`, `make crossings` | repeat the records of `doc/trim_codes.md` and `doc/runs/`; `make crossings` runs its benches four at a time (`BUGLIF_WORKERS` sets how many) and took 49 minutes with three on the extracted cells |
| `make mismatch` | 30 mismatch samples at slow, fast and ff at -40 C into `doc/runs/mismatch.md`; about 45 minutes on three cores, outside CI |
| `make signoff` | draws, then runs `signoff run` on every configuration in `signoff/` |

Run the tests and the sign-off:

```
make test
```

It builds the netlists, runs the tcltest files of the measurement procedures and of the rule script, measures the two rules on the drawn cells and runs `signoff run` on each configuration in `signoff/`. `.ci/run` installs what it needs and calls it. On 8 cores a run in a fresh clone of commit c439ed7 with an empty HOME took 36 minutes 37 seconds (2026-12-26), with every block drawn and extracted, over the 30-minute aim: 27.3 minutes for the benches of `signoff/buglif.toml` and 6.5 minutes for its faults. A run of commit 772906e, whose benches are the same, took 28 minutes 42 seconds the day before; the cause of that spread was not traced. Its sign-off figures were the same, value for value, as those of the table above; `signoff/buglif.toml` ended in SIGNOFF OPEN and the five cell configurations in SIGNOFF PASS. The plots listed in `doc/plots.md` come from the sign-off run of afc7978.
