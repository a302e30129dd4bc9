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
