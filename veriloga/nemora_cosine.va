// written by `nemora veriloga cosine --steps build/extracted/nemora_cosine.spice` from designs/cosine.json and cells/nemora_cosine.spice; do not edit
// ------------------------------------------------------------------------------
// nemora_cosine.va : behavioural model of the cosine cell
// ------------------------------------------------------------------------------

`include "disciplines.vams"

module nemora_cosine(vdd, vss, in_p, in_n, vc, vdc, ibias, iout);
    inout      vdd, vss, ibias, iout;
    input      in_p, in_n, vc, vdc;
    electrical vdd, vss, in_p, in_n, vc, vdc, ibias, iout;
    electrical lagu, lagw;

    // corner: 0 typical, 1 slow_cold, 2 fast_hot
    parameter integer corner = 0 from [0:2];
    parameter real    rbias  = 6e6 from (0:inf);

    // typical
    parameter real s_typical         = 7.17498;
    parameter real vs_typical        = 0.107885;     // V
    parameter real vs_sink_typical   = 0.0704226;    // V
    parameter real x0_typical        = 0;            // V
    parameter real idc_typical       = 2.59529e-08;  // A
    parameter real a_typical         = 1.22035e-07;  // A
    parameter real b_typical         = 1.17596e-06;  // A
    parameter real r_typical         = 0.0500484;
    parameter real p_typical         = 1.29383e-06;  // A
    parameter real q_typical         = 2.23778e-07;  // A
    parameter real tau_typical       = 1.01584e-07;  // s
    parameter real alpha_typical     = 1.24228;

    // slow_cold
    parameter real s_slow_cold       = 7.94994;
    parameter real vs_slow_cold      = 0.0824146;    // V
    parameter real vs_sink_slow_cold = 0.0554244;    // V
    parameter real x0_slow_cold      = 0;            // V
    parameter real idc_slow_cold     = 2.68057e-08;  // A
    parameter real a_slow_cold       = 8.93157e-08;  // A
    parameter real b_slow_cold       = 1.0809e-06;   // A
    parameter real r_slow_cold       = 0.0351931;
    parameter real p_slow_cold       = 1.25675e-06;  // A
    parameter real q_slow_cold       = 1.9547e-07;   // A
    parameter real tau_slow_cold     = 1.61816e-07;  // s
    parameter real alpha_slow_cold   = 1.19147;

    // fast_hot
    parameter real s_fast_hot        = 7.18928;
    parameter real vs_fast_hot       = 0.135346;     // V
    parameter real vs_sink_fast_hot  = 0.0870238;    // V
    parameter real x0_fast_hot       = 0;            // V
    parameter real idc_fast_hot      = 2.24558e-08;  // A
    parameter real a_fast_hot        = 1.76729e-07;  // A
    parameter real b_fast_hot        = 1.21254e-06;  // A
    parameter real r_fast_hot        = 0.0802098;
    parameter real p_fast_hot        = 1.28455e-06;  // A
    parameter real q_fast_hot        = 2.52712e-07;  // A
    parameter real tau_fast_hot      = 3.12435e-07;  // s
    parameter real alpha_fast_hot    = 1.87635;

    real s, vs, vs_sink, x0, idc, a, b, r, p, q, tau, alpha;
    real scale, z, zs, u, w, u0, ul, wl, rate, target;

    analog begin
        // parameter set
        case (corner)
            1: begin    // slow_cold
                s       = s_slow_cold;
                vs      = vs_slow_cold;
                vs_sink = vs_sink_slow_cold;
                x0      = x0_slow_cold;
                idc     = idc_slow_cold;
                a       = a_slow_cold;
                b       = b_slow_cold;
                r       = r_slow_cold;
                p       = p_slow_cold;
                q       = q_slow_cold;
                tau     = tau_slow_cold;
                alpha   = alpha_slow_cold;
            end
            2: begin    // fast_hot
                s       = s_fast_hot;
                vs      = vs_fast_hot;
                vs_sink = vs_sink_fast_hot;
                x0      = x0_fast_hot;
                idc     = idc_fast_hot;
                a       = a_fast_hot;
                b       = b_fast_hot;
                r       = r_fast_hot;
                p       = p_fast_hot;
                q       = q_fast_hot;
                tau     = tau_fast_hot;
                alpha   = alpha_fast_hot;
            end
            default: begin    // typical
                s       = s_typical;
                vs      = vs_typical;
                vs_sink = vs_sink_typical;
                x0      = x0_typical;
                idc     = idc_typical;
                a       = a_typical;
                b       = b_typical;
                r       = r_typical;
                p       = p_typical;
                q       = q_typical;
                tau     = tau_typical;
                alpha   = alpha_typical;
            end
        endcase

        // bias reference
        // The reference sinks through rbias, and every current of the law scales with it,
        // a first-order assumption that holds while the devices stay in weak inversion.
        I(ibias, vss) <+ V(ibias, vss) / rbias;
        scale = max(V(ibias, vss), 0.0) / rbias / 1e-07;

        // bump law
        // The argument is limited so that cosh stays finite while Newton steps wander.
        z  = min(max((V(in_p, in_n) - x0) / (2.0 * vs), -40.0), 40.0);
        zs = min(max((V(in_p, in_n) - x0) / (2.0 * vs_sink), -40.0), 40.0);
        u  = 1.0 / (1.0 + 4.0 / s * cosh(z) * cosh(z));
        w  = 1.0 / (1.0 + 4.0 / s * cosh(zs) * cosh(zs));
        u0 = 1.0 / (1.0 + 4.0 / s);

        // settling: the shapes lag on the nodes lagu and lagw, at a rate that follows
        // the larger of the lagging u and its target, and the reference
        ul = max(V(lagu), 0.0);
        wl = max(V(lagw), 0.0);
        rate = max(scale, 0.001) * (pow(max(ul, u) / u0, alpha) + 0.001);
        I(lagu) <+ ddt(tau * V(lagu)) - rate * (u - V(lagu));
        I(lagw) <+ ddt(tau * V(lagw)) - rate * (w - V(lagw));
        target = scale * (idc + a * ul - b * wl * r / (wl + r));

        // output and supply
        I(vdd, iout) <+ target;
        I(vdd, vss)  <+ scale * (p + q * u) - target;
    end
endmodule
