// BATRIM amplifier, two-stage Miller behavioural model
`include "disciplines.vams"

module batrim_amp(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical x, mid;

    // stage 1
    parameter real gm1 = 125u from (0:inf);
    parameter real imax_rise = 26u from (0:inf);
    parameter real imax_fall = 26u from (0:inf);
    parameter real vos = 0;
    parameter real r1 = 1M from (0:inf);
    parameter real c1 = 0.5p from (0:inf);
    parameter real vx0 = 0.5;
    parameter real ct_rise = 90f from (0:inf);
    parameter real ct_fall = 90f from (0:inf);
    parameter real knee_rise = 0 from (-0.05:inf);
    parameter real knee_fall = 0 from (-0.05:inf);

    // stage 2
    parameter real is2 = 1m from (0:inf);
    parameter real vt2 = 0.4;
    parameter real slope2 = 0.1 from (0:inf);
    parameter real i2 = 250u from (0:inf);
    parameter real r2 = 30k from (0:inf);
    parameter real c2 = 0.1p from [0:inf);
    parameter real vo0 = 0.45;

    // compensation
    parameter real cc = 0.8p from (0:inf);
    parameter real rz = 1k from [0:inf);

    // the mirror's and the pair's time constants, and the rest of stage 1's lag at w_u folded
    // into the second pole
    parameter real tm = 0 from [0:inf);
    parameter real tp = 0 from [0:inf);
    parameter real tf = 0 from [0:inf);

    // the diode side's current scale in the mirror's logarithmic law
    parameter real id0 = 20u from (0:inf);

    real vd, imax, knee, z, ct, u, i1, vt, u2, gm2, vgs2, ics;

    analog begin
        // stage 1: transconductance limited by tanh, its limit and knee taken for each sign
        // Both switch with the sign of vd where z is zero, so i1 and its slope stay continuous.
        vd = V(inp, inn) + vos;
        imax = (vd > 0) ? imax_rise : imax_fall;
        knee = (vd > 0) ? knee_rise : knee_fall;
        z = gm1 * vd / imax;
        u = tanh(z + knee * z * z * z);
        i1 = imax * u;
        I(x) <+ i1 + (V(x) - vx0) / r1 + c1 * ddt(V(x));

        // lags of stage 1: the diode side carries half of i1, and its node holds the charge
        // tm id0 ln(1 + i1 / (2 id0)), which reaches x late and is tm i1 / 2 for a small i1;
        // the pair delays all of i1 by tp
        // On a 1 ns input edge this current briefly outruns i1, so stage 1 pushes the wrong way
        // for a fraction of a ns. The charge held back is still the delay's, and no pole is added.
        I(x) <+ -ddt(tm * id0 * ln(1 + i1 / (2 * id0)) + tp * i1);

        // tail charge, shared by the same tanh
        // ct switches with the sign of vd where u is zero, so the term stays continuous
        ct = (vd > 0) ? ct_rise : ct_fall;
        vt = (V(inp) + V(inn)) / 2 - vd / 2 * u;   // smooth lower input
        I(x) <+ -ct * ddt(vt) * u;

        // stage 2: common-source current against vx, load limited to i2
        // The output conductance 1/r2 is a threshold that falls as out rises, as the short
        // device's DIBL does, so the measured curve slides along vx with out and gm2 stays the
        // same where ics balances i2. A separate conductance would move gm2 by 13 % over the range.
        u2 = (vx0 - vt2) / slope2;
        gm2 = 2 * is2 * ln(1 + exp(u2)) / (1 + exp(-u2)) / slope2;
        vgs2 = V(x) + (V(out) - vo0) / (r2 * gm2);
        ics = is2 * pow(ln(1 + exp((vgs2 - vt2) / slope2)), 2);
        I(out) <+ ics - i2 + c2 * ddt(V(out));

        // the fold: a charge tf ics at x, a capacitance tf gm2, so the folded lag keeps
        // its time constant tf when gm2 moves with vx
        I(x) <+ ddt(tf * ics);

        // miller branch
        I(x, mid) <+ V(x, mid) / rz;
        I(mid, out) <+ cc * ddt(V(mid, out));
    end
endmodule
