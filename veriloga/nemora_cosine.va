// written by `nemora veriloga cosine` from designs/cosine.json and cells/nemora_cosine.spice; do not edit
// ------------------------------------------------------------------------------
// nemora_cosine.va : behavioural model of the cosine cell
// ------------------------------------------------------------------------------

`include "disciplines.vams"

module nemora_cosine(vdd, vss, in_p, in_n, vc, vdc, ibias, iout);
    inout      vdd, vss, ibias, iout;
    input      in_p, in_n, vc, vdc;
    electrical vdd, vss, in_p, in_n, vc, vdc, ibias, iout;
    electrical settle;

    // corner: 0 typical, 1 slow_cold, 2 fast_hot
    parameter integer corner = 0 from [0:2];
    parameter real    rbias  = 6e6 from (0:inf);

    // typical
    parameter real s_typical         = 6.11911;
    parameter real vs_typical        = 0.0873001;    // V
    parameter real vs_sink_typical   = 0.0581741;    // V
    parameter real x0_typical        = 0;            // V
    parameter real idc_typical       = 2.64661e-08;  // A
    parameter real a_typical         = 1.90695e-08;  // A
    parameter real b_typical         = 2.40263e-07;  // A
    parameter real r_typical         = 0.0324373;
    parameter real p_typical         = 3.35006e-07;  // A
    parameter real q_typical         = 4.28272e-08;  // A
    parameter real tau_typical       = 2.05041e-06;  // s

    // slow_cold
    parameter real s_slow_cold       = 6.96491;
    parameter real vs_slow_cold      = 0.0761773;    // V
    parameter real vs_sink_slow_cold = 0.0512255;    // V
    parameter real x0_slow_cold      = 0;            // V
    parameter real idc_slow_cold     = 2.60855e-08;  // A
    parameter real a_slow_cold       = 1.73149e-08;  // A
    parameter real b_slow_cold       = 2.32322e-07;  // A
    parameter real r_slow_cold       = 0.0307481;
    parameter real p_slow_cold       = 3.32843e-07;  // A
    parameter real q_slow_cold       = 3.94773e-08;  // A
    parameter real tau_slow_cold     = 2.94056e-06;  // s

    // fast_hot
    parameter real s_fast_hot        = 5.474;
    parameter real vs_fast_hot       = 0.100729;     // V
    parameter real vs_sink_fast_hot  = 0.0659788;    // V
    parameter real x0_fast_hot       = 0;            // V
    parameter real idc_fast_hot      = 2.6727e-08;   // A
    parameter real a_fast_hot        = 2.21215e-08;  // A
    parameter real b_fast_hot        = 2.46882e-07;  // A
    parameter real r_fast_hot        = 0.0365315;
    parameter real p_fast_hot        = 3.36956e-07;  // A
    parameter real q_fast_hot        = 4.64606e-08;  // A
    parameter real tau_fast_hot      = 1.71033e-06;  // s

    real s, vs, vs_sink, x0, idc, a, b, r, p, q, tau;
    real scale, z, zs, u, w, target;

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
        target = scale * (idc + a * u - b * w * r / (w + r));

        // settling, one pole on iout, held in nA on the node settle
        I(settle) <+ V(settle) - target / 1e-09;
        I(settle) <+ ddt(tau * V(settle));

        // output and supply
        I(vdd, iout) <+ 1e-09 * V(settle);
        I(vdd, vss)  <+ scale * (p + q * u) - 1e-09 * V(settle);
    end
endmodule
