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
     - A keeper in the power-down cell holds IIN at its working level while asleep. Its reference runs in both modes at nanoamperes and compares IIN, through a stack that follows the trim code as the input stage does, with a stack fed from the same reference. Its output is up to 50 tail currents far from the level and a tail current near it. The held level lies within -5.3 to +7.5 mV of the running level at the three corners and six crossings, and the supply current asleep stays under 30 nA at fast. After supply-up with PD high, the block reaches its level within 9.4, 10.6 and 3.3 ms at tt, slow and fast, which the datasheet states as a condition of use.
     - row ``wake_long_sleep``; runs ``tclsh tcl/review.tcl keeper``, ``sleep`` and ``supplyup``
     - met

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
     - A follower boosts n2 after PD falls and stops at a replica of the n2 level (MR2 and MR3 at the densities of M2 and M3). A precharge follower brings the input sink line up until one sink unit carries 0.8 of its current, and the three PMOS source lines have pull-downs of the same kind. Every one of them has an hv cut on PD or PDB.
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
     - The keeper of S1, with its reference started by MST while st is low. The held level is within 10 mV at every corner and crossing, ``wake_cold_us`` is a row at every corner, and the supply-up run gives the dwell that the datasheet states.
     - row ``wake_long_sleep``; runs ``tclsh tcl/review.tcl keeper`` and ``supplyup``
     - met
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
