// TERSA channel: the preamp loop, shaper and output followers, for each trim bin

`include "constants.vams"
`include "disciplines.vams"

module tersa_channel(in, outp, outn);
    inout in, outp, outn;
    electrical in, outp, outn;
    electrical c, c_rate, outm, tap, r, sh, sh_rate, out;

    // trim bin and DC levels
    parameter integer bin = 2 from [0:4];
    parameter real in_dc = 0.67;
    parameter real out_cm = 1.33;

    // open-loop gain from IN to node C in the signal band
    parameter real a0_0 = 210;
    parameter real a0_1 = 210;
    parameter real a0_2 = 210;
    parameter real a0_3 = 210;
    parameter real a0_4 = 210;

    // natural frequency of the open loop's pole pair, node C and the cascode node, Hz
    parameter real f_a_0 = 140e6;
    parameter real f_a_1 = 140e6;
    parameter real f_a_2 = 140e6;
    parameter real f_a_3 = 140e6;
    parameter real f_a_4 = 140e6;

    // quality of that pair
    parameter real q_a_0 = 0.4;
    parameter real q_a_1 = 0.4;
    parameter real q_a_2 = 0.4;
    parameter real q_a_3 = 0.4;
    parameter real q_a_4 = 0.4;

    // preamp follower gain from node C to OUTM
    parameter real g3_0 = 0.973;
    parameter real g3_1 = 0.973;
    parameter real g3_2 = 0.973;
    parameter real g3_3 = 0.973;
    parameter real g3_4 = 0.973;

    // preamp input capacitance, F
    parameter real c_in_0 = 9.6e-12;
    parameter real c_in_1 = 9.6e-12;
    parameter real c_in_2 = 9.6e-12;
    parameter real c_in_3 = 9.6e-12;
    parameter real c_in_4 = 9.6e-12;

    // attenuator tap ratio
    parameter real k_0 = 0.6;
    parameter real k_1 = 0.6;
    parameter real k_2 = 0.6;
    parameter real k_3 = 0.6;
    parameter real k_4 = 0.6;

    // R_F with the tap's own resistance, Ohm
    parameter real r_f_0 = 27.8e3;
    parameter real r_f_1 = 27.8e3;
    parameter real r_f_2 = 27.8e3;
    parameter real r_f_3 = 27.8e3;
    parameter real r_f_4 = 27.8e3;

    // feedback network pole, Hz
    parameter real pole_f_0 = 280e6;
    parameter real pole_f_1 = 280e6;
    parameter real pole_f_2 = 280e6;
    parameter real pole_f_3 = 280e6;
    parameter real pole_f_4 = 280e6;

    // share of OUTM that the shaper pair couples onto OUTR
    parameter real kick_0 = 0.17;
    parameter real kick_1 = 0.17;
    parameter real kick_2 = 0.17;
    parameter real kick_3 = 0.17;
    parameter real kick_4 = 0.17;

    // corner of the OUTR filter, Hz
    parameter real pole_r_0 = 380e3;
    parameter real pole_r_1 = 380e3;
    parameter real pole_r_2 = 380e3;
    parameter real pole_r_3 = 380e3;
    parameter real pole_r_4 = 380e3;

    // shaper gain, SHP - SHN over OUTM - OUTR
    parameter real g_sh_0 = 6.45;
    parameter real g_sh_1 = 6.45;
    parameter real g_sh_2 = 6.45;
    parameter real g_sh_3 = 6.45;
    parameter real g_sh_4 = 6.45;

    // natural frequency of the shaper's pole pair, Hz
    parameter real f_sh_0 = 120e6;
    parameter real f_sh_1 = 120e6;
    parameter real f_sh_2 = 120e6;
    parameter real f_sh_3 = 120e6;
    parameter real f_sh_4 = 120e6;

    // quality of that pair
    parameter real q_sh_0 = 0.33;
    parameter real q_sh_1 = 0.33;
    parameter real q_sh_2 = 0.33;
    parameter real q_sh_3 = 0.33;
    parameter real q_sh_4 = 0.33;

    // shaper output limit, V
    parameter real lim_sh_0 = 0.92;
    parameter real lim_sh_1 = 0.92;
    parameter real lim_sh_2 = 0.92;
    parameter real lim_sh_3 = 0.92;
    parameter real lim_sh_4 = 0.92;

    // sharpness of the shaper's limit
    parameter real n_sh_0 = 4;
    parameter real n_sh_1 = 4;
    parameter real n_sh_2 = 4;
    parameter real n_sh_3 = 4;
    parameter real n_sh_4 = 4;

    // output follower gain
    parameter real g_ob_0 = 0.971;
    parameter real g_ob_1 = 0.971;
    parameter real g_ob_2 = 0.971;
    parameter real g_ob_3 = 0.971;
    parameter real g_ob_4 = 0.971;

    // output follower pole, Hz
    parameter real pole_ob_0 = 530e6;
    parameter real pole_ob_1 = 530e6;
    parameter real pole_ob_2 = 530e6;
    parameter real pole_ob_3 = 530e6;
    parameter real pole_ob_4 = 530e6;

    // output follower limit, V
    parameter real lim_ob_0 = 0.96;
    parameter real lim_ob_1 = 0.96;
    parameter real lim_ob_2 = 0.96;
    parameter real lim_ob_3 = 0.96;
    parameter real lim_ob_4 = 0.96;

    // sharpness of the followers' limit
    parameter real n_ob_0 = 5;
    parameter real n_ob_1 = 5;
    parameter real n_ob_2 = 5;
    parameter real n_ob_3 = 5;
    parameter real n_ob_4 = 5;

    // A stage that steers a fixed current limits softly, at L with sharpness n.
    analog function real soft_limit;
        input x, limit, sharpness;
        real x, limit, sharpness;
        soft_limit = x / pow(1.0 + pow(abs(x) / limit, sharpness), 1.0 / sharpness);
    endfunction

    real a0, f_a, q_a, g3, c_in, k, r_f, pole_f, kick, pole_r,
        g_sh, f_sh, q_sh, lim_sh, n_sh, g_ob, pole_ob, lim_ob, n_ob;

    analog begin
        case (bin)
            0: begin
                a0 = a0_0; f_a = f_a_0; q_a = q_a_0; g3 = g3_0; c_in = c_in_0; k = k_0;
                r_f = r_f_0; pole_f = pole_f_0; kick = kick_0; pole_r = pole_r_0; g_sh = g_sh_0;
                f_sh = f_sh_0; q_sh = q_sh_0; lim_sh = lim_sh_0; n_sh = n_sh_0;
                g_ob = g_ob_0; pole_ob = pole_ob_0; lim_ob = lim_ob_0; n_ob = n_ob_0;
            end
            1: begin
                a0 = a0_1; f_a = f_a_1; q_a = q_a_1; g3 = g3_1; c_in = c_in_1; k = k_1;
                r_f = r_f_1; pole_f = pole_f_1; kick = kick_1; pole_r = pole_r_1; g_sh = g_sh_1;
                f_sh = f_sh_1; q_sh = q_sh_1; lim_sh = lim_sh_1; n_sh = n_sh_1;
                g_ob = g_ob_1; pole_ob = pole_ob_1; lim_ob = lim_ob_1; n_ob = n_ob_1;
            end
            2: begin
                a0 = a0_2; f_a = f_a_2; q_a = q_a_2; g3 = g3_2; c_in = c_in_2; k = k_2;
                r_f = r_f_2; pole_f = pole_f_2; kick = kick_2; pole_r = pole_r_2; g_sh = g_sh_2;
                f_sh = f_sh_2; q_sh = q_sh_2; lim_sh = lim_sh_2; n_sh = n_sh_2;
                g_ob = g_ob_2; pole_ob = pole_ob_2; lim_ob = lim_ob_2; n_ob = n_ob_2;
            end
            3: begin
                a0 = a0_3; f_a = f_a_3; q_a = q_a_3; g3 = g3_3; c_in = c_in_3; k = k_3;
                r_f = r_f_3; pole_f = pole_f_3; kick = kick_3; pole_r = pole_r_3; g_sh = g_sh_3;
                f_sh = f_sh_3; q_sh = q_sh_3; lim_sh = lim_sh_3; n_sh = n_sh_3;
                g_ob = g_ob_3; pole_ob = pole_ob_3; lim_ob = lim_ob_3; n_ob = n_ob_3;
            end
            4: begin
                a0 = a0_4; f_a = f_a_4; q_a = q_a_4; g3 = g3_4; c_in = c_in_4; k = k_4;
                r_f = r_f_4; pole_f = pole_f_4; kick = kick_4; pole_r = pole_r_4; g_sh = g_sh_4;
                f_sh = f_sh_4; q_sh = q_sh_4; lim_sh = lim_sh_4; n_sh = n_sh_4;
                g_ob = g_ob_4; pole_ob = pole_ob_4; lim_ob = lim_ob_4; n_ob = n_ob_4;
            end
        endcase

        // preamp input: its own capacitance and R_F from the attenuator tap
        I(in) <+ c_in * ddt(V(in)) + (V(in) - in_dc - V(tap)) / r_f;

        // M1 into node C and the cascode node, then the follower
        I(c) <+ V(c) + V(c_rate) / q_a + ddt(V(c_rate)) / (`M_TWO_PI * f_a) + a0 * (V(in) - in_dc);
        I(c_rate) <+ V(c_rate) - ddt(V(c)) / (`M_TWO_PI * f_a);
        V(outm) <+ g3 * V(c);

        // attenuator tap
        I(tap) <+ V(tap) + ddt(V(tap)) / (`M_TWO_PI * pole_f) - k * V(outm);

        // OUTR, the shaper's reference input
        I(r) <+ V(r) + ddt(V(r) - kick * V(outm)) / (`M_TWO_PI * pole_r);

        // shaper
        I(sh) <+ V(sh) + V(sh_rate) / q_sh + ddt(V(sh_rate)) / (`M_TWO_PI * f_sh)
            + soft_limit(g_sh * (V(outm) - V(r)), lim_sh, n_sh);
        I(sh_rate) <+ V(sh_rate) - ddt(V(sh)) / (`M_TWO_PI * f_sh);

        // output followers about the common mode
        I(out) <+ V(out) + ddt(V(out)) / (`M_TWO_PI * pole_ob) - soft_limit(g_ob * V(sh), lim_ob, n_ob);
        V(outp) <+ out_cm + 0.5 * V(out);
        V(outn) <+ out_cm - 0.5 * V(out);
    end

endmodule
