// Buglif macro model
//
// The parameters are measured by bench/model.tcl at the corner, code 6:
//   core run     the admittances of n1, n2, N4, IIN, x and n3 at 1 MHz, with the core at its
//                operating point in the macro: every gm, gds, conductance and parasitic below
//   capacitors   the cap_cmim instances that the netlist holds on N4-VSS and n2-n1: c1, c2
//   buffer run   buglif_buf alone into 0.5 pF at its working input level: ab, wb, v_out
//   wake run     the envelope of the macro's wake at the model's f0: tau_wake, tau_off
// v_edge, the width of the step at which PD is read, is the model's own choice.
//
// The core is Fig. 1d of "Transimpedance type MOS-C bandpass analog filter core circuits" (Section 3)
// as built. With ideal devices it is Eq. 3, the gds terms give the zero of Eq. 9, and the parasitics
// are grouped by node as in Eq. 11. n3 and x are nodes of their own, as n3 is in Eq. 12, because
// M4's gate capacitance passes M1's current, which returns through MSHIFT and x, back into n2.

`include "disciplines.vams"

module buglif(vdd, vss, iin, out, pd);
    inout vdd, vss, iin, out, pd;
    electrical vdd, vss, iin, out, pd;
    electrical n1, n2, n4, n3, x, buffered, wake;

    // Common-gate stage
    parameter real gm_cg = 60e-6 from (0:inf);
    parameter real gds_cg = 0;
    parameter real g_in = 0;
    parameter real cin = 0;

    // Core devices
    parameter real gm1 = 35e-6 from (0:inf);
    parameter real gds1 = 0;
    parameter real gm2 = 5e-6 from (0:inf);
    parameter real gm3 = 9e-6 from (0:inf);
    parameter real gmb3 = 0;
    parameter real gds3 = 0;
    parameter real gm4 = 35e-6 from (0:inf);
    parameter real gshift = 15e-6 from (0:inf);

    // Conductances of the nodes
    parameter real g1 = 0;
    parameter real g2 = 0;
    parameter real g3 = 0;
    parameter real g4 = 0;
    parameter real gx = 0;

    // Capacitors
    parameter real c1 = 1.7e-12 from (0:inf);
    parameter real c2 = 1.2e-12 from (0:inf);

    // Parasitics to ground
    parameter real cn1 = 0;
    parameter real cn2 = 0;
    parameter real cn3 = 0;
    parameter real cn4 = 0;
    parameter real cnx = 0;

    // Couplings, each as its own end sees it (cn21 is the current at n2 for a change of n2 against n1)
    parameter real cn12 = 0;
    parameter real cn21 = 0;
    parameter real cn13 = 0;
    parameter real cn31 = 0;
    parameter real cn23 = 0;
    parameter real cn32 = 0;
    parameter real cn24 = 0;
    parameter real cn42 = 0;
    parameter real cn2x = 0;
    parameter real cnx2 = 0;
    parameter real cn3x = 0;
    parameter real cnx3 = 0;

    // Buffer
    parameter real ab = 1.0 from (0:inf);
    parameter real wb = 5e7 from (0:inf);
    parameter real v_out = 0;

    // Wake
    parameter real tau_wake = 2e-6 from (0:inf);
    parameter real tau_off = 1e-8 from (0:inf);
    parameter real v_edge = 0.02 from (0:inf);

    real asleep, rate;

    analog begin
        // Power-down level, a smooth step at half the supply
        asleep = 1.0 / (1.0 + exp(-(V(pd, vss) - 0.5 * V(vdd, vss)) / v_edge));

        // Wake state, scaled so that its current is of the order of nanoamperes
        rate = (1.0 - asleep) * (1.0 - V(wake, vss)) / tau_wake - asleep * V(wake, vss) / tau_off;
        I(wake, vss) <+ 1e-9 * (ddt(V(wake, vss)) - rate);

        // Common-gate stage: IIN sees its input conductance, n1 gets the current
        I(iin, vss) <+ g_in * V(iin, vss) + cin * ddt(V(iin, vss));
        I(iin, n1) <+ gm_cg * V(iin, vss) - gds_cg * V(n1, vss);

        // M1 from n3 to n1, body at its source
        I(n3, n1) <+ gm1 * V(n2, n1) + gds1 * V(n3, n1);

        // M3 from n1 to N4, body at VSS
        I(n1, n4) <+ gm3 * V(n2, n4) - gmb3 * V(n4, vss) + gds3 * V(n1, n4);

        // M2 from n2 to VSS
        I(n2, vss) <+ gm2 * V(n4, vss);

        // M4 from VDD to x and MSHIFT from n3 to x, bodies at x
        I(vss, x) <+ gm4 * V(n2, x);
        I(n3, x) <+ gshift * V(n3, x);

        // Conductances of the nodes
        I(n1, vss) <+ g1 * V(n1, vss);
        I(n2, vss) <+ g2 * V(n2, vss);
        I(n3, vss) <+ g3 * V(n3, vss);
        I(n4, vss) <+ g4 * V(n4, vss);
        I(x, vss) <+ gx * V(x, vss);

        // C1 and C2
        I(n4, vss) <+ c1 * ddt(V(n4, vss));
        I(n2, n1) <+ c2 * ddt(V(n2, n1));

        // Parasitics to ground
        I(n1, vss) <+ cn1 * ddt(V(n1, vss));
        I(n2, vss) <+ cn2 * ddt(V(n2, vss));
        I(n3, vss) <+ cn3 * ddt(V(n3, vss));
        I(n4, vss) <+ cn4 * ddt(V(n4, vss));
        I(x, vss) <+ cnx * ddt(V(x, vss));

        // Couplings. The MOS charges are not reciprocal, so each end has its own value: M4's gate
        // capacitance passes M1's current, which returns through MSHIFT and x, back into n2.
        I(n1, vss) <+ cn12 * ddt(V(n1, n2));
        I(n2, vss) <+ cn21 * ddt(V(n2, n1));
        I(n1, vss) <+ cn13 * ddt(V(n1, n3));
        I(n3, vss) <+ cn31 * ddt(V(n3, n1));
        I(n2, vss) <+ cn23 * ddt(V(n2, n3));
        I(n3, vss) <+ cn32 * ddt(V(n3, n2));
        I(n2, vss) <+ cn24 * ddt(V(n2, n4));
        I(n4, vss) <+ cn42 * ddt(V(n4, n2));
        I(n2, vss) <+ cn2x * ddt(V(n2, x));
        I(x, vss) <+ cnx2 * ddt(V(x, n2));
        I(n3, vss) <+ cn3x * ddt(V(n3, x));
        I(x, vss) <+ cnx3 * ddt(V(x, n3));

        // Buffer: gain ab and pole wb into its load
        I(buffered, vss) <+ 1e-6 * (V(buffered, vss) + ddt(V(buffered, vss)) / wb - ab * V(n4, vss));

        // Output: the signal scaled by the wake state, the buffer's level held at VSS while asleep.
        // The level follows PD at once, because the macro's own level settles well inside the tone's envelope.
        V(out, vss) <+ (1.0 - asleep) * v_out + V(wake, vss) * V(buffered, vss);
    end
endmodule
