// Behavioural model of the BRUMA regulator, fitted to its blocks at one corner.

`include "constants.vams"
`include "disciplines.vams"

module bruma_ldo_va(VIN, VSS, VREF, VOUT, BIAS_EN, SS_EN, SS_DONE, FB, INP);
    inout VIN, VSS, VREF, VOUT, BIAS_EN, SS_EN, SS_DONE, FB, INP;
    electrical VIN, VSS, VREF, VOUT, BIAS_EN, SS_EN, SS_DONE, FB, INP;
    electrical PG, VREF_SS, ZMID, BIAS, AMP, SENSE;

    // The defaults are the tt fit, so that an empty .model card runs.

    // BIAS
    parameter real t_bias = 2.2736e-07 from (0:inf);        // tt fit, start-up time constant
    parameter real v_enable = 0.05 from (0:inf);            // width of the enable thresholds

    // ERROR AMPLIFIER
    parameter real gm1 = 1.8064e-04 from (0:inf);           // tt fit
    parameter real i_max = 1.8793e-05 from (0:inf);         // tt fit, output current limit
    parameter real f_amp = 3.7171e+07 from (0:inf);         // tt fit, transconductance pole
    parameter real g_pg_vin = 1.1666e-07;                   // tt fit, output conductance to VIN
    parameter real g_pg_vss = 3.8467e-09;                   // tt fit, output conductance to VSS
    parameter real c_pg_vin = 3.0198e-14;                   // tt fit
    parameter real c_pg_vss = 1.2310e-13;                   // tt fit
    parameter real v_pg_vin = -1.0503e+00;                  // tt fit, PG minus VIN at the fit point
    parameter real v_pg_vss = 7.4969e-01;                   // tt fit, PG at the fit point
    parameter real v_swing = 0.05 from (0:inf);             // knee of the output swing at each rail
    parameter real c_inp = 1.1053e-13 from [0:inf);         // tt fit, input capacitance
    parameter real sv_white = 7.8103e-16 from [0:inf);      // tt fit, input noise density, V2/Hz
    parameter real f_flicker = 4.8070e+04 from [0:inf);     // tt fit, flicker corner
    parameter real flicker_exponent = 8.7000e-01 from (0:2); // tt fit

    // SUPPLY-RIPPLE INJECTOR
    parameter real c_inj = 0.0 from [0:inf);                // VIN to PG, fitted with the rest of the core held apart
    parameter real f_inj = 1.0e7 from (0:inf);              // sense pole

    // PASS DEVICE
    parameter real i_spec = 1.1738e-03 from (0:inf);        // tt fit, specific current
    parameter real v_th = 8.9563e-01;                       // tt fit
    parameter real n_slope = 1.7118e+00 from (0:inf);       // tt fit
    parameter real lambda = 4.4480e-01 from [0:inf);        // tt fit, 1/V
    parameter real c_gs = 2.0504e-12 from [0:inf);          // tt fit, PG to VIN
    parameter real c_gd = 9.8220e-14 from [0:inf);          // tt fit, PG to VOUT
    parameter real c_out = -6.3907e-15;                     // tt fit, VOUT to VIN, net of transcapacitance
    parameter real c_out_vss = 5.7054e-13 from [0:inf);     // tt fit, rest of the output node

    // COMPENSATION
    parameter real r_z = 2.8837e+03 from (0:inf);           // tt fit, with the wiring of the core
    parameter real c_c = 7.2940e-12 from (0:inf);           // tt fit, MIM and the wiring of the core

    // DIVIDER AND BLEED
    parameter real r_upper = 6.9814e+04 from (0:inf);       // tt fit
    parameter real r_lower = 6.9814e+04 from (0:inf);       // tt fit
    parameter real c_ff = 2.0467e-13 from [0:inf);          // tt fit, across the upper resistor
    parameter real c_fb = 2.9596e-14 from [0:inf);          // tt fit, divider tap to VSS
    parameter real i_bleed = 2.0249e-05 from [0:inf);       // tt fit

    // POWER-DOWN AND SOFT-START
    parameter real r_soft = 1.9757e+05 from (0:inf);        // tt fit, with its series switch
    parameter real c_soft = 2.7905e-12 from (0:inf);        // tt fit
    parameter real r_bypass = 8.7747e+02 from (0:inf);      // tt fit
    parameter real r_discharge = 5.7991e+03 from (0:inf);   // tt fit
    parameter real i_pullup = 5.6902e-06 from [0:inf);      // tt fit
    parameter real r_pulldown = 2.3171e+03 from (0:inf);    // tt fit
    parameter real i_pulldown = 2.1685e-04 from (0:inf);    // tt fit, saturation current

    real en_bias, en_soft, en_done, bias;
    real v_diff, u, i_up, i_down;
    real v_sg, v_sd, v_p, forward, reverse, i_pass;
    real kt4, ut;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        kt4 = 4.0 * `P_K * $temperature;
        ut = $vt;

        // ENABLES
        en_bias = 0.5 * (1.0 + tanh((V(BIAS_EN, VSS) - 0.5 * V(VIN, VSS)) / v_enable));
        en_soft = 0.5 * (1.0 + tanh((V(SS_EN, VSS) - 0.5 * V(VIN, VSS)) / v_enable));
        en_done = 0.5 * (1.0 + tanh((V(SS_DONE, VSS) - 0.5 * V(VIN, VSS)) / v_enable));

        // BIAS START-UP
        I(BIAS, VSS) <+ V(BIAS, VSS) - en_bias;
        I(BIAS, VSS) <+ ddt(t_bias * V(BIAS, VSS));
        bias = V(BIAS, VSS);

        // SOFT-START AND BYPASS
        I(VREF, VREF_SS) <+ V(VREF, VREF_SS) * (en_soft / r_soft + en_done / r_bypass);
        I(VREF, VREF_SS) <+ white_noise(kt4 * (en_soft / r_soft + en_done / r_bypass), "reference_path");
        I(VREF_SS, VSS) <+ ddt(c_soft * V(VREF_SS, VSS));
        I(VREF_SS, VSS) <+ (1.0 - en_soft) * V(VREF_SS, VSS) / r_discharge;

        // ERROR AMPLIFIER
        // AMP holds the input difference behind the transconductance pole
        v_diff = V(INP, VSS) - V(VREF_SS, VSS);
        I(AMP, VSS) <+ V(AMP, VSS) - v_diff;
        I(AMP, VSS) <+ ddt(V(AMP, VSS) / (`M_TWO_PI * f_amp));
        u = tanh(gm1 * V(AMP, VSS) / i_max);
        i_up = 0.5 * i_max * (1.0 + u) * tanh(V(VIN, PG) / v_swing);
        i_down = 0.5 * i_max * (1.0 - u) * tanh(V(PG, VSS) / v_swing);
        I(VSS, PG) <+ bias * (i_up - i_down);
        I(PG, VSS) <+ white_noise(bias * gm1 * gm1 * sv_white, "amplifier_white");
        I(PG, VSS) <+ flicker_noise(bias * gm1 * gm1 * sv_white * pow(f_flicker, flicker_exponent),
                                    flicker_exponent, "amplifier_flicker");
        I(INP, VSS) <+ ddt(c_inp * V(INP, VSS));

        // The output conductances act about the fitted operating point, so that a
        // negative share to VSS adds no offset at the input.
        I(PG, VIN) <+ bias * g_pg_vin * (V(PG, VIN) - v_pg_vin);
        I(PG, VSS) <+ bias * g_pg_vss * (V(PG, VSS) - v_pg_vss);
        I(PG, VIN) <+ ddt(c_pg_vin * V(PG, VIN));
        I(PG, VSS) <+ ddt(c_pg_vss * V(PG, VSS));

        // SUPPLY-RIPPLE INJECTOR
        // SENSE carries the injected current in uA, c_inj times VIN's slope behind the
        // sense pole. With the pole on VIN's voltage instead and the enables scaling a ddt,
        // the logic bench stopped on a time step too small at the first enable edges.
        I(SENSE, VSS) <+ V(SENSE, VSS) - 1.0e6 * c_inj * ddt(V(VIN, VSS));
        I(SENSE, VSS) <+ ddt(V(SENSE, VSS) / (`M_TWO_PI * f_inj));
        I(VIN, PG) <+ bias * en_soft * 1.0e-6 * V(SENSE, VSS);
        // Without this 1 pS the OpenVAF build gave 15% less output noise at tt, although
        // the injector carries no noise and its AC response was unchanged.
        I(SENSE, VSS) <+ 1.0e-12 * V(SENSE, VSS);

        // PASS DEVICE
        v_sg = V(VIN, PG);
        v_sd = V(VIN, VOUT);
        v_p = (v_sg - v_th) / n_slope;
        forward = pow(softplus(v_p / (2.0 * ut)), 2);
        reverse = pow(softplus((v_p - v_sd) / (2.0 * ut)), 2);
        // Channel-length modulation on the positive part of VSD alone, so that the
        // factor never reaches zero and a reversed device cannot hold VOUT above VIN.
        i_pass = i_spec * (forward - reverse) * (1.0 + lambda * ut * softplus(v_sd / ut));
        I(VIN, VOUT) <+ i_pass;
        I(PG, VIN) <+ ddt(c_gs * V(PG, VIN));
        I(PG, VOUT) <+ ddt(c_gd * V(PG, VOUT));
        I(VOUT, VIN) <+ ddt(c_out * V(VOUT, VIN));
        I(VOUT, VSS) <+ ddt(c_out_vss * V(VOUT, VSS));

        // COMPENSATION
        I(VOUT, ZMID) <+ V(VOUT, ZMID) / r_z;
        I(VOUT, ZMID) <+ white_noise(kt4 / r_z, "nulling_resistor");
        I(ZMID, PG) <+ ddt(c_c * V(ZMID, PG));

        // DIVIDER AND BLEED
        I(VOUT, FB) <+ V(VOUT, FB) / r_upper + ddt(c_ff * V(VOUT, FB));
        I(VOUT, FB) <+ white_noise(kt4 / r_upper, "divider_upper");
        I(FB, VSS) <+ V(FB, VSS) / r_lower + ddt(c_fb * V(FB, VSS));
        I(FB, VSS) <+ white_noise(kt4 / r_lower, "divider_lower");
        I(VOUT, VSS) <+ bias * i_bleed * tanh(V(VOUT, VSS) / 0.05);

        // POWER-DOWN PULLS
        I(VIN, PG) <+ (1.0 - en_soft) * i_pullup * tanh(V(VIN, PG) / 0.1);
        I(VOUT, VSS) <+ (1.0 - en_soft) * i_pulldown * tanh(V(VOUT, VSS) / (i_pulldown * r_pulldown));
    end
endmodule
