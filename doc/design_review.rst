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
     - None yet. A fix must hold IIN near its working level while asleep at leakage-level current. The filter capacitors need no hold, since each line settles through its own 1 us filter whatever its state after the sleep.
     - run ``tclsh tcl/review.tcl sleep``
     - open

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
     - See S1.
     - row ``wake_long_sleep``; run ``tclsh tcl/review.tcl sleep``
     - open
   * - C2
     - The wake is slew-limited: n2 climbs from VSS on the 0.26 uA of the n2 source for about 8 of the 11.8 us at slow.
     - major
     - A boost of n2 after PD falls, ended by an analog condition, in the power-down block.
     - rows ``wake`` and ``wake_long_sleep``
     - open
   * - C3
     - THD of -25.3 dBc at slow and -28.7 dBc at tt, set by the square law of the biquad's own devices.
     - stretch
     - gm1 and C2 scaled by 1.5 together (M1 carries a sixth of the common-gate current). On the schematic THD became -27.2 dBc at slow and -30.4 dBc at tt; two more attempts are recorded in the failure notes and were dropped. On the extracted core THD is -32.9, -30.2 and -36.1 dBc at tt, slow and fast.
     - row ``thd`` (stretch)
     - met on the extracted core, by 0.2 dB at slow
   * - C4
     - N4 follows n2 with a gain of 0.52 and 53 degrees of lag at f0, because M3's pole gm3/C1 lies near f0.
     - major
     - gm3 / (2 pi f0 C1) is kept at or above its first-cut value at every corner (0.68 to 0.77 against 0.60 to 0.69) and recorded in the node table with the AC ratio N4/n2 at f0.
     - run ``tclsh tcl/review.tcl nodes``
     - met
   * - C5
     - M1 at +21 mV and M3 at +22 mV at fast, MSRC3 at +29 mV at slow and -29 mV at ss and 85 C, Q of 2.65 at ff and -40 C, mismatch run at tt only.
     - major
     - M1 three times as wide, MSHIFT at three times the density of M4, MSRC3 on a low-density line of its own with an hv cut, MSRC1 at five sixths of the sink and fed through a common-gate replica, C1 and C2 as 11 and 7 units. Every saturated device of the core and the buffer keeps at least 52 mV at tt, slow and fast.
     - run ``tclsh tcl/review.tcl nodes``; ``make mismatch``; ``make crossings``
     - met
   * - C6
     - Three bias devices (MINVP, MINVN, CY) drove a net that nothing read.
     - minor
     - Removed from the bias.
     - row ``startup``
     - met
