`include "constants.vams"
`include "disciplines.vams"

// a port to vss: r in parallel with c, or with l behind a dc block when the port is inductive
`define port(node, branch, block, r, c, l) \
    I(node, vss) <+ V(node, vss) / r + c * ddt(V(node, vss)); \
    if (l > 0) begin \
        I(node, vss) <+ V(branch, vss); \
        I(branch, vss) <+ l * ddt(V(branch, vss)) + V(block, vss) - V(node, vss); \
        I(block, vss) <+ cblock * ddt(V(block, vss)) - V(branch, vss); \
    end else begin \
        I(branch, vss) <+ V(branch, vss); \
        I(block, vss) <+ V(block, vss); \
    end

module notary_feed(in_p, in_n, i_p, i_n, q_p, q_n, tap, iref, vcc, vss);
    inout in_p, in_n, i_p, i_n, q_p, q_n, tap, iref, vcc, vss;
    electrical in_p, in_n, i_p, i_n, q_p, q_n, tap, iref, vcc, vss;
    electrical r, s;
    electrical in_p_l, in_n_l, i_p_l, i_n_l, q_p_l, q_n_l, tap_l;
    electrical in_p_b, in_n_b, i_p_b, i_n_b, q_p_b, q_n_b, tap_b;

    // gains are stated at fc, where the resonance is scaled to unity
    parameter real fc = 58e9 from (0:inf);

    // input port, a side
    parameter real rin = 50 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real lin = 0 from [0:inf);

    // input buffer, differential volts at the splitter input per volt at the input port
    parameter real gf = 1 from (0:inf);
    parameter real usat = 1 from (0:inf);

    // splitter transmission and isolation, reverse transfer of an output buffer
    parameter real t = 0.7 from (0:inf);
    parameter real iso = 0.1 from [0:1);
    parameter real rev = 0.03 from [0:1);

    // resonance of the whole chain
    parameter real f0 = 58e9 from (0:inf);
    parameter real q = 2 from (0:inf);

    // output buffers, differential volts behind rout per volt at the splitter port, copy i over q
    parameter real g = 1 from (0:inf);
    parameter real ysat = 1 from (0:inf);
    parameter real imbalance = 0 from (-6:6);
    parameter real phase = 0 from (-90:90);

    // output ports, a side
    parameter real rout = 50 from (0:inf);
    parameter real cout = 0 from [0:inf);
    parameter real lout = 0 from [0:inf);

    // tap, volts behind rtap per differential volt at the splitter input
    parameter real gt = 0.3 from (0:inf);
    parameter real tsat = 0.3 from (0:inf);
    parameter real rtap = 50 from (0:inf);
    parameter real ctap = 0 from [0:inf);
    parameter real ltap = 0 from [0:inf);

    // dc block of an inductive port
    parameter real cblock = 10e-12 from (0:inf);

    // supply and reference pins
    parameter real icc = 50e-3 from [0:inf);
    parameter real riref = 4e3 from (0:inf);

    real omega0, norm, u, u_quadrature, a_i, a_q, y_i, y_q, y_t, scale, turn, quadrature;

    analog begin
        omega0 = 2 * `M_PI * f0;
        norm = sqrt(1 + q * q * pow(fc / f0 - f0 / fc, 2));
        scale = pow(10, imbalance / 40);
        turn = phase * `M_PI / 360;
        quadrature = fc / f0;

        // input port
        `port(in_p, in_p_l, in_p_b, rin, cin, lin)
        `port(in_n, in_n_l, in_n_b, rin, cin, lin)

        // resonance of the whole chain, scaled to unity at fc: r in phase, s in quadrature
        // r = norm*v/(1 + jq(f/f0 - f0/f)), s = r*f0/(jf)
        I(r, vss) <+ ddt(V(r, vss)) / omega0 + (V(r, vss) - norm * V(in_p, in_n)) / q + V(s, vss);
        I(s, vss) <+ ddt(V(s, vss)) / omega0 - V(r, vss);

        // input buffer compression, on both phases, so that the copies can be turned after it
        u = usat * tanh(gf * V(r, vss) / usat);
        u_quadrature = usat * tanh(gf * quadrature * V(s, vss) / usat);

        // splitter ports: each copy turned by half the phase at fc, plus what leaks from the other
        a_i = t * (cos(turn) * u - sin(turn) * u_quadrature) + iso * rev * V(q_p, q_n);
        a_q = t * (cos(turn) * u + sin(turn) * u_quadrature) + iso * rev * V(i_p, i_n);

        // output buffers, gain and compression a copy, half the imbalance each
        y_i = scale * ysat * tanh(g * a_i / ysat);
        y_q = ysat * tanh(g * a_q / ysat) / scale;

        // output ports, driven by y behind rout
        I(i_p, vss) <+ -y_i / (2 * rout);
        I(i_n, vss) <+ y_i / (2 * rout);
        I(q_p, vss) <+ -y_q / (2 * rout);
        I(q_n, vss) <+ y_q / (2 * rout);
        `port(i_p, i_p_l, i_p_b, rout, cout, lout)
        `port(i_n, i_n_l, i_n_b, rout, cout, lout)
        `port(q_p, q_p_l, q_p_b, rout, cout, lout)
        `port(q_n, q_n_l, q_n_b, rout, cout, lout)

        // tap
        y_t = tsat * tanh(gt * u / tsat);
        I(tap, vss) <+ -y_t / rtap;
        `port(tap, tap_l, tap_b, rtap, ctap, ltap)

        // supply current and reference pin
        I(vcc, vss) <+ icc;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
