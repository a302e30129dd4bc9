# Design failures

Each entry gives what failed, the run that showed it, its cause and the fix.

## PMOS M2 leaves no room for the node staircase

The first plan placed M2 as a PMOS with its source at VDD, so that N4 = VDD - |VGS2|. An exploration run of the core with ideal branch currents (ss, 1.08 V, -40 C and ff, 1.32 V, 85 C) left M2 84 mV below its saturation voltage at tt and M1 33 to 50 mV below at every corner. The cause is that M3, M1 and M4 all hang from n2, so |VGS2| must exceed VGS4 by the three saturation voltages plus margins, about 0.6 V at the fast corner, while |VTH2| of a long sg13_lv PMOS is 0.26 V there. M2 was made an NMOS with its source at VSS, which compares like thresholds and leaves the top of the stack to the n2 source.

## M1 runs out of drain voltage with M4 on n2

With M4 as a plain follower from n2 (the drain of M1 at n2 - VGS4), the exploration core at the fast corner left M1 30 mV below its saturation voltage whatever the sizes, because VGS1 - VGS4 shrinks to about 0.15 V at 85 C while VDSAT1 grows. A diode-connected level shift (MSHIFT, denser than M4) was placed between the source of M4 and the drain of M1, fed from above by MSRC3 and taken away by MSINKX. M4 keeps its gate on n2, so n3 still follows n2, and n3 now sits above n2 by the difference of the two VGS values.

## A noisy line on the n2 source

The n2 source, the common-gate sink and the n1 source first mirrored straight from the trim lines. The .noise run of the core at the fast corner put 1.2 to 1.9 pA/rtHz on each local line diode and 4.1 to 4.4 pA/rtHz in total. Each of these lines now has its own diode and a 500 kOhm rhigh with a 2 pF cap_cmim (pole near 160 kHz), which took the total to 2.7 pA/rtHz at the fast corner.

## The common-gate stage in triode

Two versions of the common-gate bias put IIN too high (0.33 to 0.54 V) or too low (0.13 to 0.20 V), which left the common-gate device or MSINKIN in triode and took Q to 1.6 to 2.2. The gate now comes from a replica stack: a replica of one MSINKIN unit (MLC3, twice as wide as the unit and fed by one unit, so it sits in triode) under a denser replica of the common-gate device (MLC2). IIN then follows the saturation voltage of MSINKIN.

## Q fell to 2.5 at the fast corner

The output conductance of the common-gate device (L of 0.5 um) and of M3 near its knee added about 1.3 uS of damping at n1 and N4 against a gm2 of 5 uS. The common-gate device was lengthened to 4 um and M3 narrowed to 0.3 um, which lifts n1 and keeps M3 further from its knee. Q at the fast corner rose from 2.52 to 2.78.

## The operating point fell into a dead state or failed

At ss and -40 C, and in some mismatch samples at tt, ngspice found no DC solution of the whole macro and fell back to its transient operating point, which stopped short of DC. The fallback left n2 near VDD with M3 and the common-gate device in triode, and the search then read f0 and Q from that state (Q of 0.65 in one sample). Three causes were found. The bias start-up latch allowed a stopped bias as a DC solution, so its two pull-ups (MXUP, MXUP2) are now always on and weak, and a stopped bias is no longer a DC solution. The r3_cmc resistors of the bias left singular internal nodes at low temperature, which a 1e15 Ohm rshunt and a gmin of 1e-14 clear. The benches now start each operating point from the last one that converged, retry a failed one from the end of a supply ramp in 10 mV steps, and stop with an error when only the transient fallback converged.

## M1 carried the difference of two mirrors

M1 took the difference between the n1 source (from the PMOS lines) and the input sink (from the NMOS lines). At ff and -40 C these differed by 22 %, which left M1 at 0.29 uA and M4 at 0.06 uA, and Q fell to 1.0. The line of the n1 source is now fed by a unit of the input sink (MLP2 on vbnq), so MSRC1 copies the sink current and M1 keeps about the current of M3 at every corner. MSINKX now has as many units as MSRC3.

## Wake took 16 to 40 us

After power-down the input sink and the common-gate device came up through different numbers of filters, so IIN swung by 70 mV at wake and the DC block carried the error for tens of microseconds. Holding the filter capacitors made it worse, because the held lines kept MSRC1 on while asleep and drove 70 mV onto the DC block. The fix cuts MSINKIN, MSRC1 and MSRC2 with sg13_hv switches while asleep, holds no line, and gives each of the input sink, the n1 source and the common-gate gate exactly one filter. Wake at tt fell from 16.8 us to 11.2 us.

## Noise of the bias reached N4

The noise run at the fast corner put 0.5 to 0.7 pA/rtHz on each of several bias devices, which reached the input through the unfiltered gate of the N4 sink. A 500 kOhm and 2 pF filter on that gate took the total from 2.95 to 2.53 pA/rtHz.

## Margins below 50 mV

The node table of the first cut (run `tclsh tcl/review.tcl nodes`, schematic) left M1 at +21 mV and M3 at +22 mV at the fast corner, and MSRC3 at +29 mV at slow and -29 mV at ss and 85 C. The stack has two opposite needs. At 85 C VGS1 falls to about 0.12 V, so M3 (VDS3 = VGS3 - VGS1) wants a small VGS1 while M1 (VDS1 = VGS1 + VGS(MSHIFT) - VGS4) wants a large one, and at 1.08 V and -40 C n3 sits so high that MSRC3 has about 0.18 V left. Four changes close it. M1 is three times as wide, which lowers VGS1 by about 28 mV at 85 C and gives M3 its margin. MSHIFT now runs at three times the density of M4, so n3 sits above n2 by a step that grows with temperature (PTAT in weak inversion) and M1 keeps its drain at 85 C while n3 rises less at -40 C. MSRC3 moved from VBP to a line of its own (ML31 to ML33) at a fifth of the density of the n2 line, which brings its VDSAT near its weak-inversion floor, and it gained the hv cut MCUT3 because its gate line no longer goes to VDD while asleep. A first try put MSRC3 on the n2 line with that line widened five times, which raised the noise of MSRC2 from 1.37 to 1.77 pA/rtHz at the fast corner (3.00 pA/rtHz in total), so the n2 line went back to its own density.

After C1 and C2 became 10 and 7 units of 10.7 um, the codes searched on the schematic fell to 4, 9 and 1 at tt, slow and fast, and the node table (`tclsh tcl/review.tcl nodes`, schematic) gives at least 50 mV at tt, slow and fast for every saturated device of the core and the buffer except M1 at fast, at +47 mV. M1's drain sits on n3, which follows n2 through M4, so a lower margin there turns part of its gds into gm1 instead of damping the biquad, and Q, f0 and the peak at fast are met on the extracted core. Three points of the crossings stay below 50 mV: MSRC2 and MSRC3 at ss and 85 C (+33 and +35 mV) and MSINKIN at ff and -40 C (+36 mV). Each is still saturated, and every row of the specification is met there, as the crossings run shows. MSHIFT is diode-connected, so its printed margin is no saturation margin.

## M1's share rested on a difference of mirrors at ff and -40 C

With the n1 source as large as the input sink, M1 carried only the current of M3 plus the small difference between MSRC1 and MSINKIN. At ff and -40 C that difference reached -0.19 uA, because MSINKIN sits close to its knee there, and M1 fell to 0.42 uA with Q at 2.49 (exploration run of the core, schematic). MSRC1 now has five units against the six of MSINKIN, so M1 carries a sixth of the common-gate current as well, about 1.2 uA at tt, and the same mirror error moves its current by about a sixth as much. gm1 rose by half, so C2 grew from 0.8 to 1.15 pF, and the MSRC1 units are 0.75 um wide to keep MSRC1 saturated at ss and 85 C. That left Q at 2.78 at ff and -40 C, and the first 30-sample mismatch run there (`make mismatch`, schematic) still reached 2.38, because MSINKIN runs within 35 mV of its knee at ff and -40 C and loses current that MSRC1, copying a unit at a higher VDS, did not lose. The line of MSRC1 now takes its unit of the sink (MLP2) through MLPC, a sixth of the common-gate device on vcg, so that unit sits at the VDS of the sink units and MSRC1 follows the sink near its knee. Q at ff and -40 C rose to 2.99 and C1 and C2 became 11 and 7 units to centre Q over the corners. f0 at ff and -40 C then rises to 1.08 MHz at the code searched at 27 C, against 1.02 MHz before, since the corner no longer loses gm1.

## THD of 100 nA at f0, attempt 1: gm1 and C2 scaled together

The thd bench at slow gave -25.3 dBc. An AC run at f0 with 100 nA at the input put the gate-source swing of each device against its gm/Id: M1 9.1 mV at 34 V^-1, M2 14.2 mV at 21 V^-1 and M3 22.8 mV at 12 V^-1 at slow, so M1 and M2 set the second harmonic about equally. The change of M1's share above scaled gm1 and C2 by 1.5 together, which lowers the swing across C2. The thd bench now gives -27.2 dBc at slow and -30.4 dBc at tt, with the noise at the fast corner at 2.79 pA/rtHz against 2.61 before (runs `signoff sim signoff/buglif.toml thd --corner slow` and `tclsh tcl/review.tcl noise`, schematic).

## THD of 100 nA at f0, attempt 2: M2 degenerated by rppd

After attempt 1 the same AC run at slow put M2 first (13.8 mV at N4 against a gm/Id of 20 V^-1), with M3 as a follower next and M1 third. M2 was made four times as wide and given an rppd source resistor of 55 kOhm (212 squares), so that its loop gain gm2 R (about 0.4) follows the rppd bias and stays the same at every corner. In the exploration run of the core (schematic, tt, slow and fast) the wider M2 lowered VGS2 by about 35 mV, which took the N4 sink to +1 mV and the common-gate device to +3 mV above their saturation voltages at the fast corner, and Q at the fast corner fell to 2.76. A resistor under an unchanged M2 would instead raise N4 and n2 by gm2 R times 50 mV, which the n2 and n3 sources at 1.08 V cannot give. The change was dropped and the design kept the sizes of attempt 1.

## THD of 100 nA at f0, attempt 3: gm2, C1 and gm3 scaled by 1.25

M2 and the n2 source were made 1.25 times as wide (same density, 1.25 times the current), C1 grew from 11 to 14 units of 11.4 um, and M3 and the N4 sink were scaled with them so that gm3 / (2 pi f0 C1) held. In `signoff sim signoff/buglif.toml thd` (schematic) THD reached -30.2 dBc at slow and -32.6 dBc at tt, but the noise at the fast corner rose from 2.66 to 2.97 pA/rtHz against the 3.0 limit (trim bench, schematic). The noise run at the fast corner put 1.58 pA/rtHz on the n2 source and 1.37 on M2, which grow with the square root of gm2. A noise row met by 1 % leaves nothing for mismatch and extraction, so the change was dropped and THD at slow stays at -27.2 dBc, the figure of attempt 1. Its noise would need the n2 source at a higher density, which the 84 mV left at n2 at 1.08 V and -40 C cannot give.

## The drawn isolated wells raised Q to 4.6

The first drawing stacked M1 as four units of 6 um and M4 with MSHIFT as units of 10 and 6 um, which needed isolated wells of 11.4 x 33.0 um and 23.7 x 49.0 um (outer isolbox size), against 6 x 12 um and 12 x 60 um in the top cell. An AC run of the macro at tt and code 7 on the schematic netlists (an exploration deck, not kept) gave Q 4.64 and f0 1.021 MHz with the drawn wells, against 3.22 and 1.084 MHz with the old ones. The n1 well alone gave Q 4.20 and the x well alone 3.57. The cause is the junction of each p-well to its buried n-layer, which loads n1 and x and grows with the well. M1, M4 and MSHIFT are now drawn with their fingers side by side, in wells of 18.6 x 12.2 um and 36.9 x 16.2 um, and the top cell carries these sizes.

## The first drawing's wiring took 10 % off f0 and 12 % off Q

The first drawing put the capacitors beside a 400 um row, so the tracks of n1, n2 and N4 ran side by side for about 300 um. The core alone (row core_q at tt, sizes before the merge of the n3 line) gave f0 0.884 MHz and Q 3.39 extracted, against 0.981 MHz and 3.86 on the schematic. Magic extracted 123 fF on n2 and 122 fF on N4, of which 37 fF lay between n1 and n2 and 37 fF between n2 and N4. The capacitors now lie over the row and the channel, the devices on the core nodes sit together under the array, each core node has a free track beside it, and the top plates of C1 and of C2 join on TopMetal1 and leave over the dummy ring instead of crossing each other's plates on TopMetal2.

## Magic's rhigh snake

The one-device rhigh of 0.5 x 46 um with b = 3, drawn as Magic's snake of four segments (`nx 4 snake 1`), extracted with both ends on one net and failed Rhi.a, Rhi.d, Rhi.f and Sal.e at its second head. With a guard ring it also failed EXTB.c and Rhi.b, because the ring's pSD merged with the resistor's and no longer matched the nSD that the script adds (trial cell, `signoff run --only drc,lvs,pex` on a throwaway configuration). Each filter resistor is now four straight segments without a guard ring, joined in series on Metal1, which passes DRC and LVS against `b=3`.

## The operating point of the extracted core fell into the dead solution

The first sign-off run on the extracted core and trim mirror (`signoff run signoff/buglif.toml`) reported a transient-fallback operating point in the function, step and thd decks at tt. The fallback left n1 at 0.09 V, IIN at 0.09 V and n2 at 0.95 V, the second DC solution of the loop, and the function deck then read the tone frequency from that state and gave 7.7 mV instead of about 14 mV. A supply ramp with PD low in a transient (0 to 1.2 V in 10 us, extracted core) reaches the working state by 400 us, so the dead solution is one that only the DC solver finds. The nodesets of the decks and of the Tcl benches now start IIN and the DC block at 0.25 V as well, and the thd deck runs at a reltol of 1e-4 like the other benches, since at 1e-5 Newton still fell into the dead solution. With these the decks converge without the fallback at tt, slow and fast, and THD on the extracted core is -32.9, -30.2 and -36.1 dBc at tt, slow and fast (`signoff sim signoff/buglif.toml thd`).

M1 keeps its drain on n3, which follows n2 through M4, so its gds adds to gm1 rather than damping the biquad. M3 and the two n2 and n3 sources lose their margin at the top of the stack, where 1.08 V leaves about two gate-source voltages. MSHIFT is diode-connected, so its printed margin is not a saturation margin. Every row of the specification is still met at these points, as the crossings run shows.

## The held common-gate line as the keeper's reference

The first keeper plan took its level from vcg, which CFC holds through power-down, minus the gate-source voltage of a small replica of MCG. An operating point of the macro with PD high, before the keeper (schematic), put vcg at 0.379 V against 0.457 V running at tt and at 0.374 V against 0.485 V at slow, because in a long sleep the line settles where the leakage of MLC1 and that of the cut replica chain meet. A keeper on that line would hold IIN 80 to 110 mV off, and after supply-up with PD high the line was never charged at all. The keeper now takes its level from a reference of its own that runs in both modes (see the next entries).

## The keeper kicked the DC block when PD rose

The first self-biased keeper was powered only while asleep. After a 100 us sleep at tt the wake took 79 us with the block 26 mV above its working level (a wake transient of the macro, schematic). Its reference stacks charge from currents of 0.1 nA and take milliseconds to settle, and meanwhile the comparator saw IIN far below its level and drove MPU at up to 50 tail currents. The reference and the comparator now run in both modes at nanoamperes, and only the output is cut while the macro runs (MPUC), so the keeper resumes from a settled reference.

## Gate current of the trim switches moved the keeper level

With 0.3u/0.3u switches in stack B, the keeper level at ff and -40 C was 12 mV lower at 1.32 V than at 1.08 V (DC runs of the keeper alone at the crossings, schematic). Each on switch draws 40 pA of gate current at 1.32 V and -40 C, and 100 pA at 85 C, into stack nodes that carry 20 to 100 pA. The switches are now 0.15u/0.13u, which draw 0.5 to 2 pA.

## The n2 boost ended on N4 drove n2 to VDD

A boost follower whose end was an M2 replica on N4 took wake_cold_us at slow to 17 us (a wake transient from the settled operating point with PD high, schematic). After a long sleep the filtered lines come back slowly and n1 stays near 0.3 V for 10 us, so M3 cannot lift N4, the detector never ended the boost, and n2 rose to 1.08 V. The follower gate now comes from a replica of the n2 level itself (MR2 and MR3 at the current densities of M2 and M3), so the boost ends at that level whatever N4 does.

## The sink line drew its charge from the unit diode

Even with the boost, wake_cold_us was 17.2 us at slow (same run). After a long sleep vbnqf sits near 0 V, CFN charges through RFN out of the 0.3 uA of MLN1, and vbnq sagged to 0.26 V and took 11 us to return to 0.437 V. MLC3 was then starved, vcg overshot to 0.546 V against 0.485 V, and n1 stayed low. A precharge follower now feeds vbnqf from VDD until one MSINKIN unit on the line carries 0.8 of a unit current, which took wake_cold_us at slow to 9.4 us.

## The keeper made M3 the only cut of a path

With IIN held and MCG on, the path from MPU through IIN, MCG, n1, M3 and N4 to MHOLD had M3, a long sg13_lv device with its gate at VSS, as its only cut (2.9 nA at fast in a DC run with PD high, schematic). MHOLD was removed. N4 now rests at 2 to 13 mV through the leakage of MSINK4, whose gate line is clamped, so M3 and MSINK4 are two cuts in series. The current of that path is still the leakage of M3, because MSINK4 is the wider device, and the keeper supplies it. M2 cannot conduct while asleep because MCLAMP holds its drain at VSS.

## No DC operating point with PD high on the extracted core at slow

The wake bench takes the state of a long sleep from a DC operating point with PD high. With the extracted core at ss and -40 C, Newton ran into NaN in the well diode of the n1 isolbox from every guess (the state after a 2 ms sleep, the same with N4 at its DC level, and the solution at 85 C). The bench now falls back to the state after a sleep of 1 s, a transient started by `.ic` from the 2 ms state, and it fails unless IIN moved by less than 0.2 mV over the last quarter of that second. The long-sleep wake then starts by `.ic` from that state and needs no Newton solution of its own. It prints which of the two states it used.

## The PMOS source lines floated up in a long sleep

With the 1 s sleep state at slow, `signoff sim signoff/buglif.toml wake --corner slow` (extracted core and trim mirror) gave a wake_cold_us of 18.95 us against 15 us. In a long sleep each filtered PMOS line drifts up to where the leakage of its diode meets that of its cut chain: vbpqf (the n1 source) sat at 0.92 V against 0.49 V running, vbp2f (the n2 source) at 0.96 V against 0.66 V and vbp3 (the n3 source) at 0.94 V against 0.77 V. After PD falls, each line comes down only on the current of its replica diode, about 0.1 uA into 2 pF or more. The same wake deck, started with one group of lines at its working level, gave 12.2 us with vbpqf alone, 18.0 us with vbp2f or vbp3 alone and 7.8 us with all of them. The power-down cell now holds a self-ending pull-down for each of the three lines. A detector at the density of the line's diode compares the line with a load of half the current that the detector carries at the working level, and a PMOS follower pulls the line down until the detector carries that load. The load and the follower each have an hv cut on PDB. With the loads of the next entry, the same bench gives a wake of 9.2 us after 100 us asleep and 7.8 us after the long sleep at slow, 4.9 and 5.9 us at tt and 5.6 and 5.0 us at fast (`signoff sim signoff/buglif.toml wake`, extracted core and trim mirror).

## The pull-downs of the n2 and n3 source lines did not end at slow

The first pull-downs set their loads by length (a 1u/10u device against the 1u/4u unit of the line) and held each PMOS clamp of the detector node on PDB. An operating point of the macro with PD low at ss and -40 C (schematic) found the followers of vbp2f and vbp3 still drawing 0.6 and 14 nA, because the long load carried 0.53 of the unit's current instead of 0.4, which is more than the half-size detector gives at the working level. The clamps also left the lv load as the only cut of a path while asleep. Each load is now a series stack of the line's own NMOS unit (two units for the n1 source line, four for the n2 and n3 lines), which divides the current at any inversion level, and an hv cut sits under the stack instead of the clamp. At the three corners and four crossings every follower now carries under 0.2 pA running.

## Three mismatch samples at slow found no operating point

In the 30-sample mismatch run at slow (`make mismatch`, schematic), samples 1, 6 and 29 first gave no figures. In each, the trim search at 1.2 V and 27 C met a code whose operating point converged only by ngspice's transient fallback, which ended in the dead solution (n2 at VDD, n1 near 0.2 V), and the supply sweep that the response bench then tries stopped with a time step too small, at 0.31 to 0.59 V, on the well diode of the n1 isolbox. Lowering gmin or refining the sweep did not move it past the diode. The starting guesses now include the filtered source lines and the detector nodes of the pull-downs, and a failed operating point is tried again from those guesses before the sweep, since the last operating point of the search can lie four codes away. As the last way, the response bench now ramps the supply in time from 0 V, which brings a running macro up in the working state. In the rerun of the whole slow set (mismatch record) samples 1 and 6 give figures, and sample 29 finds its code (7) but its operating point at 1.08 V and -40 C still converges only by the transient fallback, after every way. The decks of sample 29 were then run one at a time outside the bench (`tcl/corner.tcl` at ss, 1.08 V, -40 C, seed 29). The supply ramp in time ends in the working state (n2 0.854 V, N4 0.362 V), and a 5 ms run holds it within 0.3 mV, so the macro does run there. Newton from that state as the starting guess does not converge at the relative tolerance of 1e-4 of the header, even with 1000 iterations, while at 1e-3 it converges at once on the same state; at 1e-3 from the end of a 600 us ramp it does not, since the level-shift node n3 still moves by about 1 mV per 100 us there. Fix, in the response bench: the supply ramp in time runs 5 ms, and as its last way the bench takes the ramp's end as the guess and the operating point at reltol 1e-3; the trim bench prints the tolerance that its operating point met (`op_reltol`), and the mismatch record lists each sample that needed the looser one. In the rerun of all three corners (`make mismatch`, schematic, mismatch record) every sample gives figures, and sample 29 at slow gives code 7, f0 1.030 MHz and Q 3.19 with its operating point at 1e-3.

## The keeper level drifted with the codes

After C1 and C2 became 10 and 7 units, the codes searched on the schematic fell by two, and the keeper run (`tclsh tcl/review.tcl keeper`, schematic) put the held level of IIN 10.1 mV above its running level at fs, 1.2 V and 27 C, with -2.2 to +8.6 mV at the other points. Stack B follows the code, but its share of the keeper's reference current did not move with the new codes. MIB, the copy unit that feeds stack B, is now 6.9 um long instead of 7.2 um, which gives -5.3 to +7.5 mV at the points that set the ends of the range (DC runs of the macro with PD high at fs, at ss and 85 C, and at ff and -40 C, schematic).

## The function and THD decks fell into the dead solution at slow

After the MIB change, `signoff run signoff/buglif.toml` gave a tone of 6.0 mV after a wake and THD of -24.4 dBc at slow, against 14.6 mV and -30.4 dBc in the run before. Both decks start from an operating point with PD low, which at slow on the extracted core converged only by ngspice's transient fallback and ended with n1 at 0.06 V, the dead solution. The starting guesses of every deck and bench now also hold the three filtered source lines, the sink line and the detector nodes of the pull-downs, and Newton then converges on the working state at tt, slow and fast without the fallback. The next run gave 14.6 mV and -30.4 dBc at slow again.

## The model on n1, n2 and N4 alone missed the peak by 7.5 dB

The first Verilog-A model held the core on n1, n2 and N4 only, with one capacitance for each pair of nodes, the mean of what the two ends see in the core's admittance matrix at 1 MHz. At tt on the extracted core (`tclsh bench/model.tcl` with the netlist of a `signoff sim` run) it gave Q 1.60 and a peak of 95.2 dBohm, against 3.11 and 102.7 dBohm of the macro at code 6. The matrix showed why: n2 sees 0.37 pF more towards n1 than n1 sees towards n2, and 0.48 uS that has no counterpart. M1's signal current returns through MSHIFT and moves x, and M4's gate capacitance (about 0.4 pF) passes that movement back into n2, a path that raises Q. The model now holds x and n3 as nodes of their own (M1 from n3 to n1, M4 as a follower from n2 to x, MSHIFT between n3 and x) and writes each coupling from both of its ends, because the MOS charges are not reciprocal. The gap of the peaks is then 0.04 dB at tt, 0.05 dB at slow and 0.03 dB at fast (`doc/runs/model.md`).

## The wake envelope of the macro settles from above

After a wake at code 6, the tone at OUT of the extracted macro first rises to five times its settled amplitude, as the DC error of the biquad rings down at f0, and then settles (wake transient of the model bench at tt). A least-squares fit of 1 - exp(-t/tau) to that envelope has no rise to fit, so tau_wake is the time constant that comes within 1 dB of the tone when the macro does. The first model also scaled the buffer's DC level by the wake state, and the tone fit read that ramp of 0.65 V as tone for 1.5 us longer (a model wake of 6.67 us against 5.13 us at tt). The level now follows PD directly, because the macro's own level settles within 1.5 us.

## The C2 fault with fewer units did not draw

C2 drawn as 3 or 4 units beside the 10 of C1 stopped the drawing script (`make layout` on a patched copy) with "a group of C1 does not reach the top row", because the array then has three rows of five places and a group of C1 units is cut off from the top row. The fault keeps the seven places of C2 and draws them from units of half the area (7.57 um square), each with its Metal5 bottom plate at the full unit size, so that the joins of the array still meet it. DRC (`signoff run signoff/buglif_core.toml --only drc` on the patched copy) and LVS pass on that drawing.

## Units of the buffer's source left unwired

The first drawing of the buffer failed LVS (`signoff extract signoff/buglif_buf.toml buglif_buf`): three of the five units in the MSRC column were extracted with floating terminals. Each Metal4 drop started at the highest via of its net, and the Metal3 stubs of the lower units ended under the drop without a via to it. Every stub now ends in its own via. The same run then showed four Metal2 islands under the least area (M2.d) at the gate contacts of MFOL, whose two fingers cannot be joined on Metal2 past the source stripe, so each contact is lengthened away from the stripes.

## Narrow bias units inside a guard ring

The units of the bias narrower than 0.5 um (0.3u and 0.15u wide) were first drawn like the others, in the generator's guard ring with its vias (one-device cells, `signoff run --only drc,lvs,pex` on a throwaway configuration). With the drain and source leads widened on Metal1, LVS found them shorted to the ring. Without the widening DRC still failed M1.b, M1.d and M2.b, because the generator's vias leave no room between the contacts, the gate contact and the ring. They are now drawn without the ring and without the generator's vias, with Metal1 leads to vias beside the unit. Without a ring, `make rules` put the far end of the 0.3u/10u MHOLD 29.8 um from the nearest substrate tie (LU.b), so each narrow unit has a tie strip of its own below it. At MCLN the strip first lay under the lengthened lower gate contact and shorted PD to VSS (LVS), and it was smaller than the Activ and pSD areas (Act.d, pSD.k). The strip now lies at least 0.9 um below the lower gate contact and is at least 2 um long.

## Power-down cell: split n-wells, far n-ties and notched leads

The first drawing of the power-down cell failed LVS (`signoff extract signoff/buglif_pd.toml buglif_pd`): with no guard ring, Magic's generator gives each unit of a stack its own n-well, so the units of the PB1 and PB2 stacks had floating bodies. One n-well now covers each stack and its tie strip. DRC (`signoff run signoff/buglif_pd.toml`) then found P+ of the 26-unit stacks more than 20 um from an n-tie (LU.a), Metal1 under the least area at the lower gate contacts of the 0.15u/0.13u trim switches, and M2.b and M3.b at the 0.5u/0.4u MRCUT and MPLCUT in the generator's guard ring. Each PMOS stack now has a second tie strip above its gate via, the lower gate contacts of short narrow units are lengthened by 0.6 um, and MRCUT and MPLCUT are drawn like the narrow units. Their 0.21 um drain and source leads then left notches against the 0.26 um contact and the 0.29 um via pad (M1.b), so the leads of units 0.5 um wide are 0.29 um.

## The function and step decks fell into the dead solution with every block drawn

Once the bias, the buffer and the power-down cell were drawn, the sign-off run (`make signoff`, every block extracted) gave no tone after a wake at slow and a ringing of -6.6 dB after a step at slow, against 14.6 mV and -65.8 dB before. At ss, 1.08 V and -40 C Newton finds no operating point at the relative tolerance of 1e-4 from the decks' starting guesses, with gmin of 1e-12 or rshunt of 1e12 neither, and ngspice's transient fallback ended in the dead solution. At 1e-3, ngspice's default, the operating point converges on the working state by gmin stepping. The function, step and THD decks now set 1e-3 in their own options, and at slow they give 14.6 mV, -65.7 dB and -30.3 dBc with no transient fallback (`signoff sim` of each bench at slow).

## The start-up fault stopped being caught once the bias was drawn

With the bias drawn, the planted fault that leaves the start-up device open changed only the schematic, while every row simulates the extracted bias, so the fault copy ran the unchanged drawing. Its LVS no longer matched either, so the extracted nets kept Magic's own names and the start-up deck found no `xdut.xbias.rtop`. The patch now opens the start-up device in the bias drawing as well (its drain on a track of its own), with `make netlist layout` as its build. LVS of the bias then matches, and the start-up row reads 50 us at tt (`signoff sim` of the start-up bench on a patched copy) and fails in `make signoff`.

## f0 within 5 % missed at fast with every block drawn

In `make signoff` of 2026-12-24 with every block extracted, the search at ff, 1.2 V and 27 C gave 0.977 MHz at code 2 and 1.029 MHz at code 3 and chose code 2, and at the fast corner (85 C, 1.32 V) f0 fell to 0.94995 MHz, below the 0.95 MHz of the stretch row. Before the power-down cell was drawn the search chose code 3 and f0 at fast was 0.991 MHz. The binding row (0.92 to 1.08 MHz) keeps 3 % of margin. No attempt has been made yet. The row stands in the pending list.

## The core's new switch stacks failed DRC

The first drawing of the core with its switched input units failed DRC (`signoff run signoff/buglif_core.toml --only drc,lvs`) in two places. In a stack of 0.3 um gates (MSWC), the two end pads of the Metal2 gate chain fell under the least Metal2 area (M2.d, 0.144 um^2), so the stack now extends both ends by 0.65 um. The 0.15u/25u units of MLCK failed M1.b and M3.b in a stack, because at their pitch of 1.06 um the stack's gate lead runs into the next unit's leads. Units that narrow are drawn one by one, as the other narrow units are.

## Newton at 1e-4 and at 1e-3 with the input stage at one density

With the input stage at one current density for every code and the keeper's fast charge in place, the function deck at slow (schematic, code 6) found no operating point at reltol 1e-4 from its starting guesses, and ngspice's transient fallback, which runs 10 us by default, ended with the 1 nF block at 38 mV and the core still in its stuck state. The tone then measured at a false peak near 200 kHz. At 1e-3 the same happened, where the decks had converged before. A transient operating point of 3 ms (`optran 1 1 1 1u 3m 0`) lets the block reach its level, and the deck then gives 14.7 mV at 0.876 MHz at reltol 1e-4. The function, step and THD decks now run at the header's 1e-4 with that fallback.

## The keeper held the block 100 mV above IIN's level after supply-up

The first cut of the fast charge (the keeper's comparator driving MKF, about 1 uA, while IIN lies far below its level) was run in the supply-up bench at slow with code 10 (schematic, `signoff sim signoff/buglif.toml powerup --corner slow --samples 0 --schematic`): `wake_supply_up` 184 us and `start_pd_low` 214 us. A transient with the internal nodes showed the fast charge bringing the block to 0.255 V, and the keeper then holding IIN there through the sleep, while IIN runs at 0.15 V. Stack B of the keeper's reference sat on IIN and was fed by one copy unit (about 62 pA), so its nodes lagged IIN by up to 0.2 V while the block charged at microamps, and the comparator went on seeing IIN as low. With IIN above its level, only MSK's half copy (0.5 nA) pulls down, which moves 1 nF by 0.5 mV per ms.

Stack B now hangs from stack A onto a node r of its own, drawn by a thick-oxide sink, so r is a quiet copy of IIN's running level and IIN charges no stack. That second attempt gave 23.7 us and 99.8 us at slow and 101.6 us and 127.1 us at tt, and with MPU cut from 50 to 10 units 24.2 us and 138.5 us at slow and 15.7 us and 122.6 us at tt (same bench).

## The keeper's comparator leaked at nanoamperes

The second attempt compared r with IIN directly, on a PMOS pair with thin NMOS loads, and drove o through four thin NMOS units (MOX). In the long-sleep state at tt the wake bench found IIN held at 1.14 V (`iin_held_mv` 954, `wake_cold_us` 66.8). MOX leaked 100 pA with its gate at 0 V (25 pA a unit of 0.3u/20u at tt and 786 pA at ff and 85 C, from a one-device deck), and MPU's ten units turned that into 1 nA into IIN against the 0.5 nA of MSK. A thin NMOS cannot be turned off at these currents. The comparator now lifts r and IIN by two matched PMOS followers to about 0.4 V, where a thin NMOS pair with PMOS loads turns its off side well below its tail, so no thin NMOS has to be off for the keeper to work. The sink of stack B is thick oxide, and MSK is one mirror copy, which outweighs what leaks into IIN through the input stage (about 0.3 nA at tt).

## The wake after a long sleep waited for the sink line

With the keeper holding IIN within a few millivolts at slow, `wake_cold_us` was still 23 us. In that wake, IIN rose by 80 mV for 20 us because the input sink line vbnqf came up slowly: its precharge follower MPF (0.15u/2u) follows vbnqs, the gate of the level shift MLNS (60u/2u, about 1 pF), which the 0.15 uA of MLN1 charges in tens of microseconds. MLNS is now 15u/0.5u with the same W/L, so vbnqs rises within a microsecond of the bias, and MPF is 0.5u/0.5u, 30 times narrower than MLNS, with its cut open only within the wake window, so that its few nanoamperes at the level stop with the window. `wake_long_sleep` then reads 12.3 us at tt, 12.6 us at fast and 18.4 us at slow (schematic), and 6.9, 12.0 and 10.2 us once the core's n1 source line carries its temperature share.

## f0 drifted 11 to 13 % over supply and temperature

With the n2 and n3 line feeds cascoded from VBNC, f0 at a held code still moved 11.8 % at tt, 12.5 % at ss and 10.7 % at ff over -40 to 85 C and 1.08 to 1.32 V (`tclsh tcl/review.tcl drift`, schematic), against an aim of 3 %. Operating points at tt and code 7 showed that M1's current is a difference (I_M3 + I_CG - I_SRC1), and that MSRC1's current rose 8.6 % against IREF from -40 to 85 C, because MLP2, which sets the n1 source line, was half the width of the VBN master unit. Near tt, f0 moves 0.48 % for 1 % of gm2 and -0.28 % for 1 % of MSRC1's current. These attempts were run on the schematic:

| Attempt | Change | Result |
|---|---|---|
| 1 | bias NMOS 16u wide | f0 -11.1 % over temperature at tt, IREF 0.426 uA |
| 2 | bias NMOS 2u or 1u wide | -7.6 % or -6.5 %, with IREF at 0.60 or 0.79 uA, outside its row |
| 3 | M2 0.6u/0.5u, MSRC2 1.7u/8u | gm2 moves only -0.9 %, f0 -5.9 %, but MSINK4 keeps 31 mV at tt and 85 C and Q falls to 2.90 |
| 4 | M2 0.6u/1u, MSRC2 2.2u/8u | -7.9 %, MSINK4 45 mV |
| 5 | MLP2 from 1u/8u to 2u/20u at tt | from -3.3 % to +7.5 % over temperature, curved at the wide end |
| 6 | longer bias PMOS, NMOS cascodes, MSRC2 and ML21 at 16 um | only the longer bias PMOS helped: the supply step of f0 falls from 2.3 to 1.86 % |
| 7 | MLP2 1.4u/16u with MLPC 19.8u | over-corrects at ss and -40 C (Q 2.75) |
| 8 | MLP2 1.5u/16u, or M2 0.6u/2u | Q 2.51 at slow, or MSINK4 29 mV at ff and 85 C |
| 9 | MLP2 1.2u/13u, MLPC 19.8u/4u, MSHIFT 4u/4u, bias PMOS 8u/16u | span 4.91 % at tt, 2.87 % at ss, 6.42 % at ff; f0 at the searched code 1.0107, 0.97625 and 0.95685 MHz at tt, slow and fast |

Attempt 9 is the design, with the bias PMOS pair later made 4u/8u so that the bias starts within a microsecond at slow. With that pair, the drift record of 2026-12-25 (`tclsh tcl/review.tcl drift`, schematic, in the runs folder) gives spans of 4.53 % at tt, 3.21 % at ss and 6.54 % at ff at codes 5, 10 and 1. MLP2's share of the n1 source line now falls with temperature, so M1 gains current as it warms. What remains is the fall of gm2 in moderate inversion and about 1.9 % from the supply. M2 in weak inversion would remove most of it, but MSINK4's headroom at ff and 85 C (50 mV) does not allow it without a VBN unit of lower saturation voltage. The 3 % aim is missed at tt and ff and stands in the pending list. The binding 8 % holds at every corner.

## The n2 boost loaded the tone's troughs within the wake window

With every block extracted, `signoff sim signoff/buglif.toml wake --corner fast --samples 0` gave `wake_long_sleep` 54.2 us against 15 us, and 16.9 us at slow, where the schematic gave 13.4 and 11.1 us. A copy of the extracted deck at fast that also wrote the boost nodes and MBOOST's current showed the tone 1.3 dB below its final value for as long as the wake window stays open (about 55 us at fast), and back within 0.1 dB as soon as the window closed. The replica of the n2 level sat 22 mV above n2 (r2 0.602 V against 0.580 V): MR2 and MR3 had kept the sizes of an older M2 and M3, and MR3 at 0.3u/8.5u ran at 1.5 times M3's current density. MBOOST then carried 3.5 to 9.7 nA, most of it in the troughs of the 34 mV swing of n2, and that one-sided load took the tone down. In the same deck, MBOOST 8 um long left 2.3 nA and 0.5 dB; MR2 and MR3 at the sizes of M2 and M3 (0.6u/3u and 0.4u/2u), which carry a quarter of M3's current, put r2 136 mV below n2 at fast and 127 mV below at slow, left 0.06 nA in MBOOST and gave 9.7 us at fast. The replica now has those sizes; it ends the boost below n2's level, and the core's own sources take n2 the last 130 mV.

## The n1 source line's pull-down waited for the sink line at slow

With the replica fixed, the long-sleep wake at slow (copy of the extracted deck) still read 15.4 us. The n1 source line vbpqf came down from 0.90 V to its 0.46 V over 15 us, and n1 and the level-shift node n3 stayed low until it was within 20 mV. The pull-down's load is two MSINKIN units on the sink line vbnqf, and vbnqf itself rose only from 0.05 V at 4 us to 0.35 V at 15 us, on the precharge follower MPF (0.5u/0.5u), so the load drew little and the follower was slow. MPF four times wider (2u/0.5u) brought vbnqf to 0.35 V by 9 us and the wake to 11.3 us at slow, and left 8.7 us at fast. Its current at the level holds vbnqf about 8 mV above its running level until the window ends, which the tone reads as 0.08 dB.

## The first wake after supply-up at slow waits for the keeper's reference

With the fast charge fed only while asleep (the design), the supply-up bench on every extracted cell (`signoff sim signoff/buglif.toml powerup --samples 0`, 2026-12-25) gives `wake_supply_up` 10.5 us at tt, 8.2 us at fast and 205.8 us at slow, and `start_pd_low` 85.4, 91.4 and 155.0 us; the block stood at 358 mV when PD fell at slow, against IIN's running level of 150 mV. A copy of the slow deck that also wrote the keeper's nodes shows why. After the ramp, the reference r starts at 0.50 V and falls at about 0.6 mV per microsecond to 0.15 V at 600 us, because the only pull on r from above is MRS, one copy unit of 62 pA, against some 100 fF of the stack B units and MFR's gate; the dense stack A top a2 also comes down from 0.97 to 0.81 V over the same time. The fast charge follows r up to 358 mV by 250 us and stops there, and only MSK's half nanoampere pulls the block back. After PD falls, the block needs about 200 us to come down through 50 kOhm, and n1 sits near 1 V meanwhile. This is the fifth recorded attempt on these two rows (after the first fast charge, stack B on its own node r, MPU at ten units and the follower comparator). A fix needs r to approach its level from below after supply-up, for example a start-up window that holds r and a2 low until the bias loop has run for some tens of microseconds, since the stacks then rise on their diodes' exponential current. The two rows stay pending at slow with these figures.

## The trim pins fed the power-down current through the switch gates

The first `make signoff` with the redrawn power-down cell (2026-12-25, every block extracted) gave `idd_pd` 43.6 nA against 40 nA at fast, where the leakage run of the macro asleep (`tclsh tcl/review.tcl leakage`) gave 27.6 nA. The supply bench ties the trim pins to VDD through 1 kOhm, so their current counts, and the leakage run drives them from sources of their own. A copy of the fast deck that wrote the pin voltages found 1.4, 2.3, 4.2 and 8.0 nA into TRIM0 to TRIM3 at code 15: about 0.94 nA into each thin-oxide 2u/0.3u switch MSWC of the common-gate units, whose gate sits at 1.32 V over a channel near 0.22 V, and about 0.45 nA a bit into the trim's own switches. The common-gate switches are now thick oxide, 2u/0.45u as the sink switches MSWS, which gave 30.5 nA on the schematic at fast (`signoff sim signoff/buglif.toml supply --corner fast --samples 0 --schematic`). Their larger on-resistance moves IIN's spread over the codes from 0.65, 0.68 and 0.34 mV to 0.80, 0.80 and 0.54 mV at tt, slow and fast (levels record, schematic).

## The 0.4 um replica unit failed M1.b

MR3 at 0.4u/2u, drawn by the narrow-unit helper, failed M1.b (Metal1 space 0.18 um) in `signoff run signoff/buglif_pd.toml`, since that helper widens the contacts of units of 0.15 and 0.3 um. MR3 is now 0.5u/2.5u, the same W/L, drawn as a column unit.

## The wider sink line precharge moved the tone when the wake window closed

With MPF at 2u/0.5u and the thick-oxide switches, `make signoff` (2026-12-25, every block extracted) gave `wake_long_sleep` 62.8 us at fast. A copy of that deck which wrote the lines showed vbnqf held at 0.273 V within the wake window against 0.244 V after it: MPF's current at the level, through the sink line's filter resistor, held the line 29 mV high, and when the window closed near 60 us IIN moved by 12 mV and the tone by 1.3 dB. In copies of the fast and slow decks with only MPF's width changed, 1u/0.5u gave 5.1 us at fast (0.6 dB at the window's end) and 10.8 us at slow, and 1.5u/0.5u 6.1 and 9.2 us. MPF is now 1u/0.5u.

## Two fault builds drew side by side and one lost its kit code

Two sign-off runs of `signoff/buglif.toml` on 2026-12-25 ended in SIGNOFF FAIL because one fault's build wrote no GDS: first the C2 fault's core, then the start-up fault's bias. The two faults build `make netlist layout` in copies of their own at the same time. The drawing scripts call the kit's PCell library for the isolbox and the resistor implants, and that library writes each module's preprocessed code to `via_stack_code_pre.py` and the like in the temporary folder, loads it and deletes it, so a second drawing can lose the file under the first (read in the library's `__init__.py`). The helper that calls the library now gives each drawing a temporary folder of its own; `layout/compare.py` finds the core and the bias the same on every layer before and after.

## The end of the wake window chattered and moved the tone

The wake runs ended 58 us after PD falls (158 us after a long sleep), before the wake window closes on the extracted cells, so none of them saw its end; the window's timing in the drawing notes, some 70 us, was the schematic's. With the runs carried on for 600 us after PD falls, `signoff sim signoff/buglif.toml wake --corner slow --at vdd=1.08 --at temp=85 --samples 0` (extracted, 2026-12-25) gave 136.5 us and 34 falling edges of wkb at ss, 1.08 V and 85 C. The NOR of PD and tw has no hysteresis, and tw, charged by four copy units through CW, the gates on it and the wiring of the drawn cell (15 fF of it to bg alone), passes the NOR's threshold slowly. Each edge cut the n2 boost's replica (MRCUT, MBCLAMP), the sink line precharge and the loads of the source line pull-downs, and bg's swing, coupled back onto tw, took tw below the threshold again.

Attempt 1, a latch: MWF (0.15u/8u, from wp to tw, gate wkb) lifts tw to VDD once wkb falls. The window then closed in one edge (100.8 us at ss, 1.08 V, 85 C; 269.6 us at tt, 1.08 V, -40 C, with a wake of 6.5 us there), but the one edge still took the tone 1.16 dB off at ss, 1.08 V and 85 C (wake 101.2 us). In copies of that deck with one cut at a time held in its open state, holding the boost's two cuts left 0.31 dB, holding the loads' cuts 0.75 dB and holding the precharge's cut 0.73 dB. The boost's cut swung rsup by 0.2 V and bg by 0.83 V within 50 ns, and VBP moved by +4 and then -8 mV through MRSRC and the 22 fF between rsup and bg.

Attempt 2: MRCUT and MBCLAMP follow PD, so the replica runs as long as the macro does (MRSRC's 0.2 uA) and MBOOST ends itself at the replica's level. The worst window at ss, 1.08 V, 85 C read 0.32 dB, but the supply-up bench at fast gave `wake_supply_up` 46.5 us, where it had given 8.2 us: at the window's end VBN rose by 4.7 mV and VBP fell by 5 mV within 100 ns, a tone window read 1.1 dB. Holding the loads' cuts took that to 0.21 dB, holding the precharge's cut to 0.37 dB.

Attempt 3: the loads' cuts and the precharge's cut take a slow gate, wks, which MWSP lifts within nanoseconds when the window opens and one mirror copy lets down over tens of microseconds once it has closed. The precharge's cut moved between the follower MPF and the sink line, as an NMOS on wks. With four mirror copies, wks fell in 4 us and VBP still moved by 2.4 mV (0.50 dB at ss, 1.08 V, 85 C); with MWSC below its switch, the switch's node shared its charge with wks and took it from 1.08 to 0.23 V in 2 us. With one mirror copy on wks's side of its switch (the design), the sign-off run of 2026-12-25 (`make signoff`, extracted) gives one falling edge of wkb at every point, and wakes of 7.03, 11.80 and 5.61 us at tt, slow and fast, 12.97 us at ss, 1.08 V, 85 C and 6.55 us at tt, 1.08 V, -40 C, with the tone held within 1 dB up to 600 us after PD falls. The replica's 0.2 uA takes `idd_nominal` from 9.59 to 9.82 uA.

A slip in the same change: the wake bench's variable for the run's span after PD falls had the name of the input level that the bench reads after its first run, so the long-sleep run was set to last 0.18 s and the first sign-off run after the change timed out in it. The span has a name of its own.

## Q left its range under mismatch at slow with the corner's code held

The mismatch record searched the code again for each sample, which raises the code of exactly the samples whose currents run low. A run that holds the code searched on the corner's process without mismatch for every sample, as the specification holds one code per process corner (`signoff sim signoff/buglif.toml held`, extracted cells of commit 445c66c, 2026-12-25), gave Q 2.4781 in sample 28 of 60 at slow (code 12), with a mean of 2.751 and a sigma of 0.123. tt (2.916 to 3.218) and fast (2.885 to 3.090) stayed inside over 30 samples each.

Cause: at slow, Q sat 0.29 above its limit at the corner's code, and it follows the core's currents. Gate shifts of 2 mV on each transistor of the core, the trim mirror and the bias, one at a time, at slow and code 12 (extracted cells, debug decks outside the benches), weighted by the kit's threshold spread, gave a sigma of 0.141 from thresholds alone. Of that, 0.105 came from MLN2, the two-unit diode that sets the input sink's current (Q moves by 0.054 per mV of its offset), then 0.044 each from the bias's MN1 and from MLP2, and 0.035 from MLN1.

Attempt 1: MLN2 has eight units, fed by twelve trim units in MLN1 (was three) through twelve cascode units MLN3, with the level shift MLNS at 60 um (was 15 um). The line runs at the same density with four times the current, some 0.3 uA more. The held run at slow gave Q 2.507 to 3.028, with a mean of 2.772 and a sigma of 0.115. That is inside the limits by 0.007, over 59 samples; the run of the 60th was voided, because a failed retry of its operating point printed an ngspice error line. The spread over 60 samples fell less than the threshold analysis gave, and a sigma from 60 samples is itself uncertain by about 9 %. The sign-off run on these cells (afc7978, `make signoff`, extracted) gives Q 2.5069 to 3.0283 at slow over all 60 samples, 2.888 to 3.220 at tt and 2.878 to 3.116 at fast over 30 each, with the noise at fast at 2.939 pA/rtHz and the supply current at tt 10.27 uA (was 9.82).

Attempt 2, left out: C1 with eleven units (was ten), on top of attempt 1. At slow this lifts Q by some 4 % at the same f0 (2.91 at code 13 against 2.80 at code 12, extracted, debug decks), and the held run gave Q 2.648 to 3.141 at slow (code 13, mean 2.890, sigma 0.125), 3.059 to 3.428 at tt (code 8) and 3.054 to 3.318 at fast (code 4). But Q rose at every corner, and with it the part of the input-referred noise that M2 and its source carry: the trim bench of the next sign-off run gave 3.0151 pA/rtHz at fast (code 4, Q 3.187) against the limit of 3.0, where it had given 2.94. The schematic drift record also widened, to spans of 4.97, 3.40 and 6.96 % at tt, ss and ff (was 4.53, 3.21 and 6.54 %). C1 is back at ten units; a margin for Q at slow by C1 needs noise margin at fast first.

The held bench carries each sample's operating point from 1.2 V and 27 C to the corner by a temperature sweep, and a sample that reads the code from an earlier one also takes that sample's starting guess. In a run without the sweep, 12 samples at slow reached the corner's operating point only by a later way of the response bench; three of them (9, 10 and 23), run again with the sweep, gave the same Q with no later way.
