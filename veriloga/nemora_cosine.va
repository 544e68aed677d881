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
    parameter real s_typical         = 6.13645;
    parameter real vs_typical        = 0.0946273;    // V
    parameter real vs_sink_typical   = 0.0624024;    // V
    parameter real x0_typical        = 0;            // V
    parameter real idc_typical       = 2.66371e-08;  // A
    parameter real a_typical         = 2.04905e-08;  // A
    parameter real b_typical         = 2.37302e-07;  // A
    parameter real r_typical         = 0.0376375;
    parameter real p_typical         = 3.35659e-07;  // A
    parameter real q_typical         = 4.28301e-08;  // A
    parameter real tau_typical       = 1.11095e-06;  // s

    // slow_cold
    parameter real s_slow_cold       = 6.86972;
    parameter real vs_slow_cold      = 0.0823856;    // V
    parameter real vs_sink_slow_cold = 0.0548379;    // V
    parameter real x0_slow_cold      = 0;            // V
    parameter real idc_slow_cold     = 2.62534e-08;  // A
    parameter real a_slow_cold       = 1.80014e-08;  // A
    parameter real b_slow_cold       = 2.29734e-07;  // A
    parameter real r_slow_cold       = 0.0345368;
    parameter real p_slow_cold       = 3.33443e-07;  // A
    parameter real q_slow_cold       = 3.9463e-08;   // A
    parameter real tau_slow_cold     = 1.41081e-06;  // s

    // fast_hot
    parameter real s_fast_hot        = 5.61087;
    parameter real vs_fast_hot       = 0.109707;     // V
    parameter real vs_sink_fast_hot  = 0.0712379;    // V
    parameter real x0_fast_hot       = 0;            // V
    parameter real idc_fast_hot      = 2.68881e-08;  // A
    parameter real a_fast_hot        = 2.45986e-08;  // A
    parameter real b_fast_hot        = 2.43706e-07;  // A
    parameter real r_fast_hot        = 0.0444044;
    parameter real p_fast_hot        = 3.37521e-07;  // A
    parameter real q_fast_hot        = 4.65492e-08;  // A
    parameter real tau_fast_hot      = 9.76246e-07;  // s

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
