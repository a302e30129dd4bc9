Design review of the plan
=========================

The plan of Buglif was reviewed before any design work by reading it against the specification and working cases through it by hand. Each finding below gives the failing case, how serious it is, the fix that the design carries, and the run or row that covers it. A status of *open* means the fix or its test is not in place yet and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - The 1 nF DC block of the source recovers in about 70 us. If IIN is driven to another level while asleep, the extra current through the common-gate stage shifts the current of M1, and the tone needs 75 to 180 us to settle.
     - blocking
     - In power-down the input sink is cut at its source (MCUTIN) and the n1 source at its supply (MCUT1), so IIN is left undriven. Every transient settles active, sleeps 100 us and wakes, and prints how far IIN moved.
     - row ``wake`` (prints ``iin_drift_mv``)
     - met
   * - R2
     - With B of 14 to 16 the trim cannot reach the slow corner, because gm follows the current only to about the power 0.6.
     - blocking
     - I = IU x (11 + code). The sweep at tt gives 0.707 to 1.321 MHz over the 16 codes, and the searched codes are 3 (fast), 6 (tt) and 11 (slow).
     - row ``f0``; run ``tclsh tcl/review.tcl codes``
     - met
   * - R3
     - With the body of M1 at VSS, gmb1 damps the biquad and Q falls to 1.9 to 2.2.
     - blocking
     - M1 sits in an isolated p-well with its body at its source (isolbox W1). M4 and MSHIFT share a second well with their bodies at x.
     - rows ``q`` and ``q_mismatch``
     - met
   * - R4
     - The noise budget assumed a common-gate gm that the device cannot reach, and the n2 source shared a noisy line.
     - major
     - The common-gate device runs 2 to 3 uA in weak inversion (about 85 uS). The n2 source, the input sink, the n1 source, the N4 sink and the common-gate gate each have a filtered line (500 kOhm rhigh, 2 pF, about 160 kHz).
     - row ``noise``; run ``tclsh tcl/review.tcl noise``
     - met
   * - R5
     - A starved M4 lets gds1 degenerate M1, and f0 and Q fall.
     - major
     - MSINKX has as many units as MSRC3, so M4 carries about the current of M1 (0.98 uA at tt, 0.55 uA at ff and -40 C). The sweep of the M4 current at tt keeps f0 within 2 % of its working value from 0.78 uA up and Q at 3.0 or more from 0.59 uA up; below 0.4 uA f0 falls by 10 % or more.
     - rows ``f0``, ``q``; run ``tclsh tcl/review.tcl m4``
     - met
   * - R6
     - M2 leaves saturation at the sf crossing, where an NMOS gate voltage is compared with a PMOS threshold.
     - major
     - M2 is an NMOS with its source at VSS, so the node staircase compares like thresholds. The node table closes at sf and fs as well.
     - run ``tclsh tcl/review.tcl nodes``; ``make crossings``
     - met
   * - R7
     - With N4 resting at VDD, a wake at code 0 needs 14 to 17 us.
     - major
     - With M2 an NMOS, N4 rests at VSS with M2 off, held by MHOLD in the power-down cell, and the wake bench uses the searched code with the tone at the filter's own f0. The filtered lines of the input sink, the n1 source and the common-gate gate each pass through one filter only, so they come up together.
     - row ``wake``
     - met
   * - R8
     - Long sg13_lv cuts leak too much while asleep.
     - major
     - Every path from VDD to VSS has an sg13_hv cut or two cuts in series. The largest single path at the fast corner is M4 into MSINKX, two long devices in series.
     - row ``idd_pd``; run ``tclsh tcl/review.tcl leakage``
     - met
   * - S1
     - Wake is tested only after a 100 us sleep. After a long sleep the 1 nF DC block leaks away from its working level, and before the first wake after power-up it was never charged. A block 100 mV off or never charged takes 115 to 175 us to wake at tt.
     - major
     - A keeper in the power-down cell holds IIN at its working level while asleep. Its reference runs in both modes at nanoamperes and compares IIN, through a stack that follows the trim code as the input stage does, with a stack fed from the same reference. Its output is up to 50 tail currents far from the level and a tail current near it. Its held level is given under D2, and the first wake after power-up is case E1.
     - row ``wake_long_sleep``; runs ``tclsh tcl/review.tcl keeper``, ``sleep`` and ``supplyup``
     - met for a long sleep; the first wake after power-up is open (E1)

Review of the first cut
-----------------------

The netlists and waveforms of the first cut were read after it landed. Each finding below gives the case that showed it, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - C1
     - A long sleep, or the first wake after supply-up, leaves the 1 nF DC block away from its working level (S1).
     - major
     - See S1. The filtered PMOS lines of the n1, n2 and n3 sources drift up in a long sleep and came back only on their replica current, which took ``wake_cold_us`` to 19 us at slow on the extracted core. Each now has a self-ending pull-down in the power-down cell.
     - row ``wake_long_sleep``; run ``tclsh tcl/review.tcl sleep``
     - met
   * - C2
     - The wake is slew-limited: n2 climbs from VSS on the 0.26 uA of the n2 source for about 8 of the 11.8 us at slow.
     - major
     - A follower boosts n2 after PD falls and stops at a replica of the n2 level (MR2 and MR3 at the densities of M2 and M3). A precharge follower brings the input sink line up until one sink unit carries 0.8 of its current, and the three PMOS source lines have pull-downs of the same kind. Every one of them has an hv cut that is off while asleep.
     - rows ``wake`` and ``wake_long_sleep``
     - met
   * - C3
     - THD of -25.3 dBc at slow and -28.7 dBc at tt, set by the square law of the biquad's own devices.
     - stretch
     - gm1 and C2 scaled by 1.5 together (M1 carries a sixth of the common-gate current). On the schematic THD became -27.2 dBc at slow and -30.4 dBc at tt; two more attempts are recorded in the failure notes and were dropped. On the extracted core THD is -32.9, -30.2 and -36.1 dBc at tt, slow and fast.
     - row ``thd`` (stretch)
     - met on the extracted core, by 0.2 dB at slow
   * - C4
     - N4 follows n2 with a gain of 0.52 and 53 degrees of lag at f0, because M3's pole gm3/C1 lies near f0.
     - major
     - gm3 / (2 pi f0 C1) is kept at or above its first-cut value at every corner (0.77 to 0.81 against 0.60 to 0.69, with C1 and C2 as 10 and 7 units) and recorded in the node table with the AC ratio N4/n2 at f0.
     - run ``tclsh tcl/review.tcl nodes``
     - met
   * - C5
     - M1 at +21 mV and M3 at +22 mV at fast, MSRC3 at +29 mV at slow and -29 mV at ss and 85 C, Q of 2.65 at ff and -40 C, mismatch run at tt only.
     - major
     - M1 three times as wide, MSHIFT at three times the density of M4, MSRC3 on a low-density line of its own with an hv cut, MSRC1 at five sixths of the sink and fed through a common-gate replica, C1 and C2 as 10 and 7 units. Every saturated device of the core and the buffer keeps at least 50 mV at tt, slow and fast, except M1 at fast (+47 mV at code 1 on the schematic), which the failure notes explain.
     - run ``tclsh tcl/review.tcl nodes``; ``make mismatch``; ``make crossings``
     - met
   * - C6
     - Three bias devices (MINVP, MINVN, CY) drove a net that nothing read.
     - minor
     - Removed from the bias.
     - row ``startup``
     - met

Review of the plan for drawing and the model
--------------------------------------------

The plan for the drawing and the model was read against the specification and the design as built, without simulation. Each finding below gives the failing case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - D1
     - Holding n1, n2 and N4 at their working levels while asleep turns M2 and M3 on, about 1 uA against the 40 nA limit, and holding n2 alone leaves a long sg13_lv device as the only cut of M4's path.
     - blocking
     - No core node is held while asleep. After PD falls, the n2 boost, the sink line precharge and the source line pull-downs each stop on an analog condition (a replica level or a line current), with no timer and no logic, and each has an hv cut.
     - rows ``idd_pd``, ``wake`` and ``wake_long_sleep``; run ``tclsh tcl/review.tcl leakage``
     - met
   * - D2
     - A keeper from a replica at leakage current misses the active level of IIN, which moves from 0.19 to 0.35 V over the corners, by far more than the 10 mV that a fast wake needs. After supply-up, the block needs milliseconds to charge.
     - major
     - The keeper of S1, with its reference started by MST while st is low. ``wake_cold_us`` is a row at every corner. The supply-up record gives the block's dwell on the schematic, where the block approaches its level from below; the extracted cells leave it high (E1), so no dwell is stated. The held level was within 10 mV at every corner and crossing before the input stage was switched; with the keeper's reference of today it lies from 18.6 mV below to 6.0 mV above the running level (keeper record run on afc7978, schematic).
     - row ``wake_long_sleep``; runs ``tclsh tcl/review.tcl keeper`` and ``supplyup``
     - row met at tt, slow and fast; held level open beyond 10 mV at five of nine points, pending as ``keeper-level``
   * - D3
     - A halved C2 judged on the filter rows does not show that the model moved, because the trim search hides much of it and a model that takes C2 from the circuit follows it.
     - major
     - An own row, ``model_q``, holds the Q of the Verilog-A model at code 6 to the specification's range of 2.5 to 3.8, with every parameter of the model from the block runs at the corner. The planted fault draws C2 from units of half the area in the schematic and the drawing together, so LVS still matches and C2 falls from 1.21 to 0.61 pF at tt. In the fault's run within `make signoff` of 2026-12-24 (every block extracted) the model's Q rises from 3.12 to 4.25 at tt, from 3.15 to 4.37 at slow and from 2.89 to 3.70 at fast, so the row fails at tt and slow, while the gap of the peaks stays at 0.07 dB or less, as the review expected.
     - row ``model_q``; fault ``tests/faults/core_c2_half.patch`` in ``make signoff``
     - met
   * - D4
     - With the only drawing target signing off itself, a fault whose build draws the layout would crash, and ``make test`` would sign off with no layout.
     - major
     - ``make layout`` runs the drawing scripts alone into ``build/layout``. ``make signoff`` and ``make core-lvs`` depend on it, and the planted layout faults use it as their build.
     - ``make test``; the faults of ``signoff/buglif_core.toml`` and ``signoff/buglif_trim.toml``
     - met
   * - D5
     - Run only on the two clean cells, a rule script with a wrong layer finds no shapes and reports no violation.
     - major
     - ``layout/rules.py`` fails on a missing GDS and on a cell in which it finds no N+ area or no substrate tie. Its tests draw small layouts at run time on both sides of each limit (a tie at 19.5 and 20.5 um, Metal1 of 0.31 um at 0.21 and 0.23 um, Metal2 of 0.40 um at 0.23 and 0.25 um, a wide line at 0.55 and 0.65 um).
     - ``make rules``; ``tests/rules.test``
     - met

Review of the drawn cells
-------------------------

With every block drawn and extracted, the netlists and waveforms were read at the corners and crossings. The plan's section "Review of the drawn cells" lists five findings; a sixth, IIN's level against the code, came from the same reading, and a seventh, the end of the wake window, from wake runs carried on for 600 us after PD falls. Each case below gives the failing case, its severity, the fix and the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - E1
     - The core holds a stuck state while the 1 nF DC block lies far below its level (n1, N4 and IIN at 0.1 to 0.18 V, n2 at VDD). After supply-up the keeper took 10.6 ms at slow to charge the block, a wake before then took 140 us at tt and 270 us at slow (extracted, code 12), and with PD low through the ramp the working state came after 220 us at tt and 400 us at slow.
     - major
     - The keeper's comparator drives a fast charge of about a microampere (MKF) while IIN lies some 3 mV or more below the reference r and the macro is asleep. r is a quiet copy of IIN's running level on its own node, so the block charges no stack. Two rows of the project's own time the first wake after supply-up and a start with PD low.
     - rows ``wake_supply_up`` and ``start_pd_low`` (supply-up bench)
     - met at tt (11.0 and 85.8 us) and fast (6.1 and 92.4 us); open at slow (219.6 and 156.5 us against 15 and 100 us; sign-off run of afc7978, extracted) and at the -40 C crossings of tt and ff at 1.08 V and of ss at 1.32 V (figures in the pending rows), where the block stands high when PD falls; at slow the reference r settles from above after the ramp and the fast charge follows it; pending
   * - E2
     - f0 rose 5.9 % from 1.08 to 1.32 V at ss and 85 C (code 9, schematic), because the feeds of the n2, n3 and input sink lines (ML22, ML32, MLN1) had drains that follow VDD.
     - major
     - ML22 and ML32 are cascoded from the trim's cascode line VBNC, MLN1 has a cascode at the drain voltage of the trim's input units, and MLP2, which sets the n1 source line, is cascoded on vcg.
     - run ``tclsh tcl/review.tcl drift``; row ``f0_fine``; ``make crossings``
     - f0_fine met at tt, slow and fast (0.996, 0.975 and 0.980 MHz, sign-off run of afc7978, extracted); the 3 % aim over supply and temperature is missed (spans 4.53, 3.21 and 6.53 % at tt, ss and ff, schematic drift record on afc7978); pending as ``f0-drift``
   * - E3
     - f0 fell 10.5 % from -40 to 85 C at ss and 1.08 V (code 12, extracted), and the schematic crossing at ss, 1.08 V and 85 C missed the binding row (0.9175 MHz): gm2 and gm3 fall in moderate inversion while the constant-gm bias holds only weak-inversion devices.
     - major
     - M2 towards weak inversion was tried three times and each time took MSINK4's headroom at ff and 85 C below 50 mV (design failures, "f0 drifted 11 to 13 % over supply and temperature"). Instead MLP2's share of the n1 source line falls with temperature, so M1 gains current as it warms and makes up most of gm2's fall.
     - ``make crossings`` on extracted cells; ``make mismatch`` on extracted cells
     - f0 met within 5 % at all ten crossings, 0.964 to 1.034 MHz (crossings record on the cells of afc7978, extracted), and inside the binding row in 88 of 90 mismatch samples with the code searched for each, 0.887 to 1.088 MHz (mismatch record on the cells of afc7978, extracted): one sample at slow needs a code above 15, one at ff and -40 C gives 1.088 MHz; pending as ``f0-mismatch``. At ss, 1.08 V and 85 C, Q falls to 2.29, which misses the specification's Q row (it binds at every corner of the supply and temperature ranges), and the noise rises to 3.001 pA/rtHz; pending as ``crossing-ss-hot-low``
   * - E4
     - The macro drew 16.1 uA at tt and the searched code against the specification's description of about 12 uA.
     - minor
     - The trim's input units halve its DAC, one VBP feed and one master unit halve the VBP branch, the bias runs one unit per branch, the buffer's source is two VBP units, and the sink line precharge and the pull-down loads run only within the wake window. An own row, ``idd_nominal``, holds the supply current at the searched code at tt to 12 uA.
     - row ``idd_nominal``
     - met (10.27 uA at tt and code 7, sign-off run of afc7978, extracted; the power-down current is 30.6 nA at fast in the same run)
   * - E5
     - The bias start-up pull-up (MXUP, MXUP2) carried 0.29 uA, 58 % of IREF, where its note called it far weaker than its pull-down.
     - minor
     - The pull-up is gated by MXSENSE and MXSINK, so it carries leakage once the bias runs, and a stopped bias is still no DC solution.
     - rows ``startup``, ``idd_nominal`` and the bias reference current of ``signoff/buglif_bias.toml``
     - met
   * - E6
     - IIN's DC level followed the saturation voltage of the input sink, whose density followed 11 + code: 223.8 to 296.6 mV from code 0 to 15 at tt (extracted). A code change moved the level that the 1 nF block must follow through 50 kOhm, about 70 us, with f0 off by some 0.36 % per mV meanwhile.
     - major
     - The common-gate device and the input sink are built of switched units, so the input stage runs at one current density at every code, and the keeper's reference no longer follows the code (stack B is fed by one fixed copy unit).
     - run ``tclsh tcl/review.tcl levels``; row ``wake_long_sleep``
     - met: IIN within 0.65, 0.68 and 0.34 mV over the 16 codes at tt, slow and fast (schematic, record of 2026-12-25)
   * - E7
     - NOR without hysteresis: at ss, 1.08 V, 85 C the window closed in 34 edges; tone outside 1 dB until 136.5 us.
     - major
     - Latch MWF; replica cut on PD; helpers' cuts released slowly (wks).
     - rows ``wake_window``, ``wake_ss_hot_low``, ``wake_tt_cold_low``
     - met (sign-off run of afc7978)
   * - E8
     - Code held per process: Q 2.478 at slow, 60 mismatch samples.
     - major
     - Sink line diode MLN2 of eight units (was two), fed four times the current.
     - rows ``q_held_slow``, ``q_held``
     - met (sign-off run of afc7978)
   * - E9
     - A 25 ms hold with PD high after supply-up, from the schematic dwell, was offered for a 15 us first wake; extracted, the block stands high and falls 1 mV/ms.
     - major
     - Hold withdrawn.
     - supply-up runs at -40 C
     - open, pending
