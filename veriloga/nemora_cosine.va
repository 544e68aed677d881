// written by `nemora veriloga cosine --steps build/extracted/nemora_cosine.spice` from designs/cosine.json and cells/nemora_cosine.spice; do not edit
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
    parameter real s_typical         = 6.19973;
    parameter real vs_typical        = 0.0889462;    // V
    parameter real vs_sink_typical   = 0.0592712;    // V
    parameter real x0_typical        = 0;            // V
    parameter real idc_typical       = 2.65703e-08;  // A
    parameter real a_typical         = 1.96886e-08;  // A
    parameter real b_typical         = 2.39478e-07;  // A
    parameter real r_typical         = 0.0336274;
    parameter real p_typical         = 3.35187e-07;  // A
    parameter real q_typical         = 4.25368e-08;  // A
    parameter real tau_typical       = 1.4919e-06;   // s

    // slow_cold
    parameter real s_slow_cold       = 6.97076;
    parameter real vs_slow_cold      = 0.0775754;    // V
    parameter real vs_sink_slow_cold = 0.0520851;    // V
    parameter real x0_slow_cold      = 0;            // V
    parameter real idc_slow_cold     = 2.61794e-08;  // A
    parameter real a_slow_cold       = 1.75385e-08;  // A
    parameter real b_slow_cold       = 2.31623e-07;  // A
    parameter real r_slow_cold       = 0.0315769;
    parameter real p_slow_cold       = 3.33112e-07;  // A
    parameter real q_slow_cold       = 3.92979e-08;  // A
    parameter real tau_slow_cold     = 2.12008e-06;  // s

    // fast_hot
    parameter real s_fast_hot        = 5.6137;
    parameter real vs_fast_hot       = 0.102841;     // V
    parameter real vs_sink_fast_hot  = 0.0675046;    // V
    parameter real x0_fast_hot       = 0;            // V
    parameter real idc_fast_hot      = 2.68556e-08;  // A
    parameter real a_fast_hot        = 2.32282e-08;  // A
    parameter real b_fast_hot        = 2.46043e-07;  // A
    parameter real r_fast_hot        = 0.0387277;
    parameter real p_fast_hot        = 3.37056e-07;  // A
    parameter real q_fast_hot        = 4.60715e-08;  // A
    parameter real tau_fast_hot      = 1.24012e-06;  // s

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
