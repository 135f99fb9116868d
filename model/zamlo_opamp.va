// ---------------------------------------------------------------------------
// zamlo_opamp.va   behavioural model of the Zamlo op-amp
// ---------------------------------------------------------------------------
// Every voltage is taken from vss. The defaults are the model bench's fit
// at tt on the extracted core (scripts/model_bench.py), except en_stage2 and
// fc_stage2, which were fitted at tt on the schematic blocks.

`include "constants.vams"
`include "disciplines.vams"

module zamlo_opamp(vdd, vss, inp, inn, out, pd);
    inout vdd, vss, inp, inn, out, pd;
    electrical vdd, vss, inp, inn, out, pd;
    electrical n1, nm, n2, nv, nb;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // input stage
    parameter real gm1           = 1.408e-3  from (0:inf);
    parameter real itail         = 272.5e-6  from (0:inf);
    parameter real vos           = 31.24e-6  from [-0.1:0.1];
    parameter real cin_diff      = 1.632e-12 from [0:inf);
    parameter real cin_cm        = 2.954e-12 from [0:inf);

    // first pole
    parameter real r1            = 50.05e6   from (0:inf);
    parameter real c1            = 2.65e-12  from (0:inf);

    // second pole and zero
    parameter real gm2           = 1.246e-3  from (0:inf);
    parameter real r2            = 1e3       from (0:inf);
    parameter real c2            = 4.515e-12 from (0:inf);
    parameter real fz            = 10.74e6   exclude 0;
    parameter real fm            = 6.37e6    from (0:inf);

    // output
    parameter real gout          = 0.8275    from (0:inf);
    parameter real rout          = 157.7     from (0:inf);
    parameter real a2            = 0.02041;
    parameter real a3            = -0.007667;
    parameter real vout_idle     = 0.8997;
    parameter real vol           = -0.0316;
    parameter real voh           = 2.034;
    parameter real vknee         = 0.02      from (0:inf);

    // input-referred noise, flicker as 1/f^af
    parameter real en_white      = 4.522e-9  from [0:inf);
    parameter real en_flicker_1k = 17.1e-9   from [0:inf);
    parameter real af            = 1.134     from (0:3);

    // second-stage noise, referred to its input, with its own pole
    parameter real en_stage2     = 307.8e-9  from [0:inf);
    parameter real fc_stage2     = 3.09e6    from (0:inf);

    // power-down
    parameter real pd_width      = 0.05      from (0:inf);
    parameter real roff          = 1e9       from (0:inf);

    real on, vd, i1, v1, u, ulimited, x, vo;

    // w ln(1 + exp(x/w)), written in two halves so that exp() cannot
    // overflow far past either rail
    analog function real softplus;
        input xin, width;
        real xin, width;
        begin
            if (xin > 0)
                softplus = xin + width * ln(1 + exp(-xin / width));
            else
                softplus = width * ln(1 + exp(xin / width));
        end
    endfunction

    analog begin
        // input noise source, a noise current in 1 Ohm
        I(nv) <+ V(nv);
        I(nv) <+ white_noise(en_white * en_white, "white");
        I(nv) <+ flicker_noise(en_flicker_1k * en_flicker_1k * pow(1e3, af), af, "flicker");

        // The bias lines' noise reaches the output through the second
        // stage's load and the follower's sink, and rolls off at the lines'
        // own pole. It enters n2 after the zero, so that referred to the
        // input it rises as f/GBW up to fc_stage2.
        // nb's branches are written to vss. Written to the implicit ground,
        // the ddt() of a node driven by noise alone is lost in ngspice's
        // .noise, and the pole does not filter.
        I(nb, vss) <+ V(nb, vss) + ddt(V(nb, vss)) / (`M_TWO_PI * fc_stage2);
        I(nb, vss) <+ white_noise(en_stage2 * en_stage2, "stage2");

        // power-down, on = 1 with pd low
        on = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / (2 * pd_width)));

        // The pair's gate capacitance loads the divider's 900 Ohm tap and
        // sets about 8% of the closed-loop bandwidth, so it is kept.
        I(inp, inn) <+ cin_diff * ddt(V(inp, inn));
        I(inp, vss) <+ cin_cm * ddt(V(inp, vss));
        I(inn, vss) <+ cin_cm * ddt(V(inn, vss));

        // input stage and first pole
        vd = V(inp, inn) - vos + V(nv);
        i1 = on * itail * tanh(gm1 * vd / itail);
        I(n1, vss) <+ -i1 + V(n1, vss) / r1 + c1 * ddt(V(n1, vss));

        // Half the pair's signal passes the mirror, whose pole
        // at fm leaves a doublet with its zero at 2 fm.
        I(nm, vss) <+ V(nm, n1) + ddt(V(nm, vss)) / (`M_TWO_PI * fm);

        // second pole, zero by feedforward
        v1 = 0.5 * (V(n1, vss) + V(nm, vss));
        I(n2, vss) <+ -gm2 * (v1 + ddt(v1) / (`M_TWO_PI * fz));
        I(n2, vss) <+ V(n2, vss) / r2 + c2 * ddt(V(n2, vss));
        I(n2, vss) <+ -gm2 * V(nb, vss);

        // The linear output is limited first and the polynomial applied to
        // the limited swing, so that a large n2 never reaches the turn of
        // the cubic. The bench sets vol and voh so that the output lands on
        // the measured limits.
        u = vout_idle + gout * V(n2, vss);
        ulimited = u - softplus(u - voh, vknee) + softplus(vol - u, vknee);
        x = (ulimited - vout_idle) / gout;
        vo = vout_idle + gout * (x + a2 * x * x + a3 * x * x * x);
        // In power-down out is left to the load through roff.
        I(out, vss) <+ on * (V(out, vss) - vo) / rout + V(out, vss) / roff;
    end
endmodule
