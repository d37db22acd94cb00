// --------------------------------------------------------------------------
// bazxing.va
// Behavioural model of the receiver channel
// --------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Internal states are voltages on nodes that carry one equation each.
// A lag of time constant tau on node x is written as
//     g_state * (tau * d/dt V(x) + V(x) - target) = 0
// so every state node has a 1 mS conductance to keep the matrix balanced.
`define G_STATE 1.0e-3

// The defaults are the values that the model bench fitted at tt. The bench
// writes its own .model card from the block runs of each corner it runs at.

module bazxing_channel(in, tout, vdd, vss);
    inout in, tout, vdd, vss;
    electrical in, tout, vdd, vss;

    // inductor current (1 V per mA), TIA output, couplings, filters, stages
    electrical il, tia, gate, bq1, bq2, pac, pa1, pa2;
    electrical c1, y1, c2, y2, c3, y3, c4, y4, zbo, bi;

    // ----------------------------------------------------------------------
    // Photodiode and inductor
    // ----------------------------------------------------------------------
    parameter real c_pd         = 1e-12       from (0:inf);
    parameter real l_ext        = 2.5e-7      from (0:inf);
    parameter real r_ext        = 8.7         from [0:inf);
    parameter real c_ext        = 1e-13       from [0:inf);

    // ----------------------------------------------------------------------
    // TIA
    // ----------------------------------------------------------------------
    // rest level of in and out, which the inductor returns to through vbl
    parameter real v_rest       = 0.5326;
    parameter real c_in         = 7.862e-13   from (0:inf);
    // output with the loop open at in (a logistic step), its Norton
    // conductance in the middle, its added share at the top rail and in
    // triode at the bottom rail, and its capacitance
    parameter real v_out_top    = 1.17;
    parameter real v_out_bot    = 0.04646;
    parameter real v_out_mid    = 0.525;
    parameter real v_out_step   = 0.02885     from (0:inf);
    parameter real g_out_bot    = 0.04984     from (0:inf);
    parameter real g_out_mid    = 0.0003807   from (0:inf);
    parameter real g_out_top    = 0.008791    from (0:inf);
    parameter real v_out_triode = 0.6357;
    parameter real s_out_triode = 0.02637     from (0:inf);
    parameter real c_out        = 4.037e-13   from (0:inf);
    // input loss at rest beyond the static curve, seen in the small signal
    parameter real g_loss       = 0.000332    from [0:inf);
    // feedback resistance, its diode pair and the input clamps, each a knee
    parameter real r_f          = 3802        from (0:inf);
    parameter real i_fb_diode   = 0.001725    from [0:inf);
    parameter real v_fb_diode   = 0.741;
    parameter real s_fb_diode   = 0.0987      from (0:inf);
    parameter real i_clamp      = 0.01586     from [0:inf);
    parameter real v_clamp      = 1.456;
    parameter real s_clamp      = 0.03341     from (0:inf);
    parameter real i_return     = 0.000159    from [0:inf);
    parameter real v_return     = 0.4769;
    parameter real s_return     = 0.0095      from (0:inf);

    // ----------------------------------------------------------------------
    // Biquad
    // ----------------------------------------------------------------------
    // input coupling, a series capacitor into a resistor to the common mode
    parameter real c_bq_cpl     = 7.709e-12   from (0:inf);
    parameter real r_bq_cpl     = 1089        from (0:inf);
    parameter real k_bq_cpl     = 0.9199      from (0:inf);
    parameter real v_bq_lim     = 0.1825      from (0:inf);
    parameter real n_bq         = 3.784       from (0:inf);
    parameter real gain_bq      = 2.477;
    parameter real f_bq         = 2.465e8     from (0:inf);
    parameter real q_bq         = 0.6027      from (0:inf);

    // ----------------------------------------------------------------------
    // Post-amplifier
    // ----------------------------------------------------------------------
    parameter real tau_pa_cpl   = 2.322e-9    from (0:inf);
    parameter real k_pa_cpl     = 0.9088      from (0:inf);
    parameter real gain_pa1     = 2.666;
    parameter real v_pa1_lim    = 0.4279      from (0:inf);
    parameter real n_pa1        = 3.461       from (0:inf);
    parameter real tau_pa1      = 1.417e-10   from (0:inf);
    parameter real gain_pa2     = 2.444;
    parameter real v_pa2_lim    = 0.5579      from (0:inf);
    parameter real n_pa2        = 3.109       from (0:inf);
    parameter real tau_pa2      = 1.847e-10   from (0:inf);

    // ----------------------------------------------------------------------
    // Timing comparator, four coupled limiting stages
    // ----------------------------------------------------------------------
    parameter real tau_cpl1     = 1.002e-8    from (0:inf);
    parameter real k_cpl1       = 0.9427      from (0:inf);
    parameter real gain_tc1     = 3.492;
    parameter real v_tc1_lim    = 0.7707      from (0:inf);
    parameter real n_tc1        = 1.265       from (0:inf);
    parameter real tau_tc1      = 9.245e-11   from (0:inf);
    parameter real tau_cpl2     = 9.959e-9    from (0:inf);
    parameter real k_cpl2       = 0.9058      from (0:inf);
    parameter real gain_tc2     = 2.576;
    parameter real v_tc2_lim    = 0.6738      from (0:inf);
    parameter real n_tc2        = 2.623       from (0:inf);
    parameter real tau_tc2      = 8.545e-11   from (0:inf);
    parameter real tau_cpl3     = 4.497e-8    from (0:inf);
    parameter real k_cpl3       = 0.8667      from (0:inf);
    parameter real gain_tc3     = 2.972;
    parameter real v_tc3_lim    = 0.6405      from (0:inf);
    parameter real n_tc3        = 3.334       from (0:inf);
    parameter real tau_tc3      = 8.786e-11   from (0:inf);
    parameter real tau_cpl4     = 4.407e-8    from (0:inf);
    parameter real k_cpl4       = 0.8846      from (0:inf);
    parameter real gain_tc4     = 2.816;
    parameter real v_tc4_lim    = 0.6479      from (0:inf);
    parameter real n_tc4        = 3.188       from (0:inf);
    parameter real tau_tc4      = 7.718e-11   from (0:inf);

    // ----------------------------------------------------------------------
    // Output converter
    // ----------------------------------------------------------------------
    // The pair with its mirror into bo is an integrator whose state is held
    // by a leak to +-z_bo and mapped onto the swing of bo. The first inverter
    // pulls bi with a square law that fades at the rail it pulls to, so a
    // slow edge of bo crosses late, as a small echo does.
    parameter real z_bo         = 3.529       from (0:inf);
    parameter real y_bo_mid     = 0.01624;
    parameter real y_bo_width   = 0.1137      from (0:inf);
    parameter real v_bo_lo      = 0.2959;
    parameter real v_bo_hi      = 1.224;
    parameter real rate_bo      = 3.204e10    from (0:inf);
    parameter real v_inv        = 0.6393;
    parameter real v_inv_width  = 0.2678      from (0:inf);
    parameter real rate_inv     = 3.153e10    from (0:inf);

    real v_in, v_out, out_static, i_static, r_scale, swing, g_out;
    real w_bq, u_bq, x_pa, x1, x2, x3, x4, v_bo, x_inv, v_supply;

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

    // gain near zero, output level and knee sharpness (2 is x/sqrt(1+x^2))
    analog function real limiter;
        input x, gain, level, sharpness;
        real x, gain, level, sharpness;
        begin
            limiter = gain * x / pow(1.0 + pow(abs(gain * x / level), sharpness), 1.0 / sharpness);
        end
    endfunction

    analog begin
        r_scale = 1.0e3;
        v_in    = V(in, vss);

        // ------------------------------------------------------------------
        // Input node: photodiode, inductor and TIA
        // ------------------------------------------------------------------
        v_out      = V(tia, vss);
        out_static = v_out_bot + (v_out_top - v_out_bot) / (1.0 + exp((v_in - v_out_mid) / v_out_step));
        swing      = (out_static - v_out_bot) / (v_out_top - v_out_bot);
        g_out      = g_out_mid + g_out_top * pow(swing, 4) + g_out_bot / (1.0 + exp((v_out_triode - v_in) / s_out_triode));
        i_static   = (v_in - v_out) / r_f
                   + i_fb_diode * softplus((v_in - v_out - v_fb_diode) / s_fb_diode)
                   + i_clamp * softplus((v_in - v_clamp) / s_clamp)
                   - i_return * softplus((v_return - v_in) / s_return);

        I(in, vss) <+ ddt((c_pd + c_in) * v_in);
        I(in, vss) <+ i_static + g_loss * (v_in - v_rest);
        I(in, vss) <+ V(il) / r_scale;
        I(in, vss) <+ ddt(c_ext * (v_in - v_rest));

        // inductor from in to vbl, which rests at v_rest
        I(il) <+ `G_STATE * (ddt(l_ext / r_scale * V(il)) + r_ext / r_scale * V(il) - (v_in - v_rest));

        // amplifier output, loaded by the biquad input coupling
        I(tia, vss)  <+ g_out * (v_out - out_static) + ddt(c_out * v_out);
        I(tia, gate) <+ ddt(c_bq_cpl * V(tia, gate));
        I(gate, vss) <+ (V(gate, vss) - v_rest) / r_bq_cpl;

        // ------------------------------------------------------------------
        // Biquad: input limiter and second-order low-pass
        // ------------------------------------------------------------------
        // tia_out drives the negative input, so the biquad inverts the TIA swing
        w_bq = k_bq_cpl * (v_rest - V(gate, vss));
        u_bq = limiter(w_bq, 1.0, v_bq_lim, n_bq);
        I(bq2) <+ `G_STATE * (ddt(V(bq2)) / (2.0 * `M_PI * f_bq) - V(bq1));
        I(bq1) <+ `G_STATE * (ddt(V(bq1)) / (2.0 * `M_PI * f_bq) - gain_bq * u_bq + V(bq2) + V(bq1) / q_bq);

        // ------------------------------------------------------------------
        // Post-amplifier
        // ------------------------------------------------------------------
        I(pac) <+ `G_STATE * (ddt(tau_pa_cpl * V(pac)) + V(pac) - V(bq2));
        x_pa = k_pa_cpl * (V(bq2) - V(pac));
        I(pa1) <+ `G_STATE * (ddt(tau_pa1 * V(pa1)) + V(pa1) - limiter(x_pa, gain_pa1, v_pa1_lim, n_pa1));
        I(pa2) <+ `G_STATE * (ddt(tau_pa2 * V(pa2)) + V(pa2) - limiter(V(pa1), gain_pa2, v_pa2_lim, n_pa2));

        // ------------------------------------------------------------------
        // Timing comparator
        // ------------------------------------------------------------------
        I(c1) <+ `G_STATE * (ddt(tau_cpl1 * V(c1)) + V(c1) - V(pa2));
        x1 = k_cpl1 * (V(pa2) - V(c1));
        I(y1) <+ `G_STATE * (ddt(tau_tc1 * V(y1)) + V(y1) - limiter(x1, gain_tc1, v_tc1_lim, n_tc1));

        I(c2) <+ `G_STATE * (ddt(tau_cpl2 * V(c2)) + V(c2) - V(y1));
        x2 = k_cpl2 * (V(y1) - V(c2));
        I(y2) <+ `G_STATE * (ddt(tau_tc2 * V(y2)) + V(y2) - limiter(x2, gain_tc2, v_tc2_lim, n_tc2));

        I(c3) <+ `G_STATE * (ddt(tau_cpl3 * V(c3)) + V(c3) - V(y2));
        x3 = k_cpl3 * (V(y2) - V(c3));
        I(y3) <+ `G_STATE * (ddt(tau_tc3 * V(y3)) + V(y3) - limiter(x3, gain_tc3, v_tc3_lim, n_tc3));

        I(c4) <+ `G_STATE * (ddt(tau_cpl4 * V(c4)) + V(c4) - V(y3));
        x4 = k_cpl4 * (V(y3) - V(c4));
        I(y4) <+ `G_STATE * (ddt(tau_tc4 * V(y4)) + V(y4) - limiter(x4, gain_tc4, v_tc4_lim, n_tc4));

        // ------------------------------------------------------------------
        // Output converter, rising at the timing crossing
        // ------------------------------------------------------------------
        I(zbo) <+ `G_STATE * (ddt(V(zbo)) / rate_bo - tanh((V(y4) - y_bo_mid) / y_bo_width) + V(zbo) / z_bo);
        v_bo     = v_bo_lo + (v_bo_hi - v_bo_lo) / (1.0 + exp(-V(zbo)));
        // source stepping starts from a dead supply
        v_supply = max(V(vdd, vss), 0.1);
        x_inv    = (v_inv - v_bo) / v_inv_width;
        // a 1e-6 leak keeps bi defined with bo exactly at the threshold
        I(bi) <+ `G_STATE * (ddt(V(bi)) / (rate_inv * v_supply)
                             - pow(tanh(x_inv), 3) * (0.5 + tanh(x_inv) * (0.5 - V(bi) / v_supply))
                             + 1.0e-6 * V(bi));
        V(tout, vss) <+ V(bi);
    end
endmodule
