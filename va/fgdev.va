// Floating-gate charge physics

`include "constants.vams"
`include "disciplines.vams"

module fgdev(fg, cg, tun, s, d);
    inout fg, cg, tun, s, d;
    electrical fg, cg, tun, s, d;

    // Coupling ratios of the drawn cell
    parameter real kcg = 0.8 from [0:1];
    parameter real ks = 0.1 from [0:1];
    parameter real ktun = 0.01 from [0:1];
    parameter real kd = 0.01 from [0:1];

    // Stored state, as charge over total capacitance
    (* type="instance" *) parameter real vq = 0.0;

    // Anchor conductance, active at time zero only
    // 0.1 uS sits far above the 1 pS of ngspice's gmin, so the floating gates are no longer the
    // weakest nodes of the column's operating point. Against about 150 fF of gate capacitance it
    // gives way to the capacitors above about 100 kHz in .ac and .noise.
    parameter real ganchor = 1e-7 from (0:inf);

    // Optional settling window of a transient that ramps its supplies from zero
    parameter real tsettle = 0.0 from [0:inf);
    parameter real gsettle = 1e-7 from (0:inf);

    // Fowler-Nordheim tunnelling
    parameter real tox = 4.23e-9 from (0:inf);
    parameter real atun = 0.49e-12 from [0:inf);
    parameter real afn = 1.25e-6 from [0:inf);
    parameter real bfn = 25.6e9 from (0:inf);

    // Injection efficiency law
    parameter real effref = 2.0e-6 from [0:inf);
    parameter real vdcref = 3.0 from (0:inf);
    parameter real vinj = 0.25 from (0:inf);
    parameter real effmax = 1.0e-3 from (0:inf);

    // EKV channel estimate, fitted per corner
    parameter real ispec = 1.0e-6 from (0:inf);
    parameter real vt0 = 1.0;
    parameter real nslope = 1.3 from [1:inf);
    parameter real dibl = 0.0 from [0:1);
    parameter real nbend = 0.0 from (-1:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real theta2 = 0.0;
    parameter real clm = 0.0 from [0:inf);

    real ut, vsg, vsd, vt, slope, drive, mobility, vp, forward, reverse, ichannel, vdc, efficiency;
    real vox, field, itun, iinj, target;

    analog function real softplus2;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus2 = x * x;
            else
                softplus2 = ln(1.0 + exp(x)) * ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        ut = $vt($temperature);

        // Tunnelling, electrons leave the gate when tun is above fg
        vox = V(tun, fg);
        field = abs(vox) / tox;
        if (field > 1.0e8)
            itun = atun * afn * field * field * exp(-bfn / field);
        else
            itun = 0.0;
        if (vox < 0.0)
            itun = -itun;

        // Channel current of the cell
        vsg = V(s, fg);
        vsd = V(s, d);
        vt = vt0 - dibl * vsd;
        slope = nslope * (1.0 + nbend * tanh(vsg - vt));
        vp = (vsg - vt) / slope;
        forward = softplus2(vp / (2.0 * ut));
        reverse = softplus2((vp - vsd) / (2.0 * ut));
        drive = max(vp, 0.0);
        mobility = max(1.0 + theta * drive + theta2 * drive * drive, 0.1);
        ichannel = ispec * (forward - reverse) * (1.0 + clm * vsd) / mobility;
        if (ichannel < 0.0)
            ichannel = 0.0;

        // Injection, electrons arrive on fg from the drain end
        vdc = min(vsd, vsd - vsg + vt);
        efficiency = effref * exp((vdc - vdcref) / vinj);
        if (efficiency > effmax)
            efficiency = effmax;
        if (vdc <= 0.0)
            efficiency = 0.0;
        iinj = efficiency * ichannel;

        // Stored state alone at time zero, charge transfer after it
        target = kcg * V(cg) + ks * V(s) + ktun * V(tun) + kd * V(d) + vq;
        if ($abstime <= 0.0) begin
            I(fg) <+ ganchor * (V(fg) - target);
        end else if ($abstime < tsettle) begin
            I(fg) <+ gsettle * (V(fg) - target);
        end else begin
            I(tun, fg) <+ itun;
            I(fg, d) <+ iinj;
        end
    end
endmodule
