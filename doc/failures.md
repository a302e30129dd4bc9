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

The node table (run `tclsh tcl/review.tcl nodes`, schematic) still shows these devices less than 50 mV above their saturation voltage:

| Device | Where | Margin |
|---|---|---|
| M1 | fast | +21 mV |
| M3 | tt, fast, fs, ff at -40 C | +48, +22, +34 and +31 mV |
| MSRC3 | slow, ss at 85 C | +29 and -29 mV |
| MSRC2 | ss at 85 C | +6 mV |
| MSRC1 | ss at 85 C | +46 mV |
| MSINKIN | ff at -40 C | +36 mV |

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
