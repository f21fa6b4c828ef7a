// -----------------------------------------------------------------------------
// titratedsine.va   state equations of the sine macro
// -----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module titratedsine_model(v1, v2, vm, out);
    inout v1, v2, vm, out;
    electrical v1, v2, vm, out;

    // lagged currents, held as voltages on 1/gscale
    electrical z1, z2, clip_high, clip_low;

    // trim codes
    (* type="instance" *) parameter integer ftrim = 32 from [0:63];

    // state capacitance in place, at code 0 and per bit
    parameter real c1_code0 = 3.6e-12 from (0:inf);
    parameter real c1_bit0  = 48e-15  from [0:inf);
    parameter real c1_bit1  = 96e-15  from [0:inf);
    parameter real c1_bit2  = 192e-15 from [0:inf);
    parameter real c1_bit3  = 384e-15 from [0:inf);
    parameter real c1_bit4  = 768e-15 from [0:inf);
    parameter real c1_bit5  = 1.5e-12 from [0:inf);
    parameter real c2_code0 = 3.4e-12 from (0:inf);
    parameter real c2_bit0  = 48e-15  from [0:inf);
    parameter real c2_bit1  = 96e-15  from [0:inf);
    parameter real c2_bit2  = 192e-15 from [0:inf);
    parameter real c2_bit3  = 384e-15 from [0:inf);
    parameter real c2_bit4  = 768e-15 from [0:inf);
    parameter real c2_bit5  = 1.5e-12 from [0:inf);

    // integrators at the reference frequency, in place
    parameter real f_ref    = 1e6   from (0:inf);
    parameter real gm1      = 30e-6 from (0:inf);
    parameter real lag1     = 1     from [0:45);     // degrees
    parameter real gm2      = 30e-6 from (0:inf);
    parameter real lag2     = 3     from [0:45);
    parameter real g22      = 0;                     // own conductance of V2

    // conductor on V1: inner slope at f_ref in place, DC slopes, breakpoints
    parameter real g_inner    = -3e-6;
    parameter real g_inner_dc = -3e-6;
    parameter real g_high     = 7.5e-6;
    parameter real g_low      = 7.5e-6;
    parameter real e_high     = 40e-3 from (0:inf);
    parameter real e_low      = 40e-3 from (0:inf);
    parameter real lag_clip   = 6     from [0:45);   // degrees, clipping sections

    // output buffer
    parameter real gain_out = 2.5;

    parameter real gscale = 1e-5 from (0:inf);

    real x1, x2, c1, c2, w_ref, tau1, tau2, tau_clip;
    integer code;

    analog begin
        x1 = V(v1, vm);
        x2 = V(v2, vm);

        // C(k) from the bits of the code
        code = ftrim;
        c1 = c1_code0 + (code % 2) * c1_bit0 + ((code / 2) % 2) * c1_bit1 + ((code / 4) % 2) * c1_bit2
           + ((code / 8) % 2) * c1_bit3 + ((code / 16) % 2) * c1_bit4 + ((code / 32) % 2) * c1_bit5;
        c2 = c2_code0 + (code % 2) * c2_bit0 + ((code / 2) % 2) * c2_bit1 + ((code / 4) % 2) * c2_bit2
           + ((code / 8) % 2) * c2_bit3 + ((code / 16) % 2) * c2_bit4 + ((code / 32) % 2) * c2_bit5;

        // a lag of phi at f_ref is one pole at f_ref / tan(phi)
        w_ref    = 2 * `M_PI * f_ref;
        tau1     = tan(lag1 * `M_PI / 180) / w_ref;
        tau2     = tan(lag2 * `M_PI / 180) / w_ref;
        tau_clip = tan(lag_clip * `M_PI / 180) / w_ref;

        // integrator 1, V2 into V1
        I(z1) <+ V(z1) - gm1 / cos(lag1 * `M_PI / 180) * x2 / gscale;
        I(z1) <+ ddt(tau1 * V(z1));

        // integrator 2, V1 into V2, inverting
        I(z2) <+ V(z2) - gm2 / cos(lag2 * `M_PI / 180) * x1 / gscale;
        I(z2) <+ ddt(tau2 * V(z2));

        // conductor beyond each breakpoint, where a section clips
        I(clip_high) <+ V(clip_high) - (g_high - g_inner_dc) * max(x1 - e_high, 0) / gscale;
        I(clip_high) <+ ddt(tau_clip * V(clip_high));
        I(clip_low) <+ V(clip_low) - (g_low - g_inner_dc) * min(x1 + e_low, 0) / gscale;
        I(clip_low) <+ ddt(tau_clip * V(clip_low));

        // C1 dV1/dt = gm1 V2 - Ic(V1),  C2 dV2/dt = -gm2 V1
        I(v1, vm) <+ ddt(c1 * x1) + g_inner * x1 + gscale * (V(clip_high) + V(clip_low) - V(z1));
        I(v2, vm) <+ ddt(c2 * x2) + g22 * x2 + gscale * V(z2);

        V(out, vm) <+ gain_out * x2;
    end
endmodule
