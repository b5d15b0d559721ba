// Haulshield behavioural model, with parameters fitted by bench/model.py

`include "constants.vams"
`include "disciplines.vams"

module haulshield(vdd, vss, vaes, vref, ncode, ck_bleed, ck_ref, ck_div);
    inout vdd, vss, vaes, vref;
    input ncode;
    output ck_bleed, ck_ref, ck_div;
    electrical vdd, vss, vaes, vref, ncode, ck_bleed, ck_ref, ck_div;
    electrical headroom_slow, phase_bleed, phase_ref, phase_div;

    // slice array
    parameter real unit_current = 25e-6 from (0:inf);
    parameter real vdd_fit = 1.2 from (0:inf);
    parameter real supply_offset = 0.5 from (-inf:inf);
    parameter real supply_exponent = 2.0 from (0:inf);
    parameter real output_lambda = 0.02 from [0:inf);
    parameter real knee_headroom = 0.15 from (0:inf);
    parameter real knee_supply_slope = 0.0;
    parameter real knee_shape = 2.0 from [0.5:inf);
    parameter real code_max = 65 from (0:inf);

    // V_AES coupling into the pin current above the bias lines' corner
    parameter real couple_g_fixed = 0.0;
    parameter real couple_g_margin = 0.0;
    parameter real couple_c_fixed = 0.0;
    parameter real couple_c_margin = 0.0;
    parameter real couple_rest_slices = 12.5 from [0:inf);
    parameter real couple_unit_slope = 0.0;
    parameter real couple_corner = 1e6 from (0:inf);
    parameter real vbc_share = 0.44;
    parameter real vbc_offset = 0.0;
    parameter real margin_mid = 0.2;
    parameter real margin_width = 0.03 from (0:inf);

    // V_AES capacitor, with the array's own capacitance to ground
    parameter real c_aes = 300e-12 from (0:inf);

    // bleed ring and bank, and the reference ring's draw on VREF
    parameter real ring_supply = 0.74 from (0:inf);
    parameter real bleed_current = 80e-6 from [0:inf);
    parameter real bleed_threshold = 0.3 from [0:inf);
    parameter real bleed_exponent = 2.0 from (0:inf);
    parameter real ref_share = 0.02 from [0:inf);

    // counted rings
    parameter real bleed_freq = 60e6 from (0:inf);
    parameter real bleed_ring_threshold = 0.3 from [0:inf);
    parameter real bleed_ring_exponent = 1.5 from (0:inf);
    parameter real ref_freq = 60e6 from (0:inf);
    parameter real ref_ring_threshold = 0.3 from [0:inf);
    parameter real ref_ring_exponent = 1.5 from (0:inf);
    parameter real div_freq = 60e6 from (0:inf);
    parameter real div_ring_threshold = 0.3 from [0:inf);
    parameter real div_ring_exponent = 1.5 from (0:inf);
    parameter real div_ratio = 0.745 from (0:1);
    parameter real shifter_capacitance = 0.0 from [0:inf);

    // numerics
    parameter real smoothing = 0.01 from (0:inf);
    parameter real edge_sharpness = 6.0 from (0:inf);
    parameter real phase_leak_time = 1.0 from (0:inf);

    real supply, headroom, slices_on, unit_now, knee_now, x, saturation, i_array;
    real g_couple, c_couple, tau_couple, margin_step, couple_scale;
    real i_bleed, f_bleed, f_ref, f_div, running;
    real phase_scale;

    // smooth max(x, 0), with no overflow for large x
    analog function real soft_positive;
        input x, s;
        real x, s;
        begin
            if (x > 40.0 * s)
                soft_positive = x;
            else
                soft_positive = s * ln(1.0 + exp(x / s));
        end
    endfunction

    // power law of a supply above a threshold, 1 at the reference supply
    analog function real supply_law;
        input v, v_ref, threshold, exponent, s;
        real v, v_ref, threshold, exponent, s;
        begin
            supply_law = pow(soft_positive(v - threshold, s) / soft_positive(v_ref - threshold, s), exponent);
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        headroom = V(vdd, vaes);

        // slice array
        slices_on = 0.5 * min(max(V(ncode, vss), 0.0), code_max);
        unit_now = unit_current * supply_law(supply, vdd_fit, supply_offset, supply_exponent, smoothing);
        knee_now = max(knee_headroom + knee_supply_slope * (supply - vdd_fit), 0.01);
        x = headroom / knee_now;
        saturation = x / pow(1.0 + pow(abs(x), knee_shape), 1.0 / knee_shape);
        i_array = slices_on * unit_now * saturation * (1.0 + output_lambda * headroom);
        I(vdd, vaes) <+ i_array;

        // coupling paths
        // The conductance acts only above couple_corner. Both terms grow as V_AES nears the
        // cascode's saturation limit, a margin above VBC.
        margin_step = 1.0 / (1.0 + exp(-(V(vaes, vss) - vbc_share * supply - vbc_offset - margin_mid) / margin_width));
        couple_scale = max(1.0 + couple_unit_slope * (slices_on - couple_rest_slices), 0.0);
        g_couple = couple_scale * (couple_g_fixed + couple_g_margin * margin_step);
        c_couple = couple_scale * (couple_c_fixed + couple_c_margin * margin_step);
        tau_couple = 1.0 / (2.0 * `M_PI * couple_corner);
        I(headroom_slow) <+ 1e-3 * (V(headroom_slow) - headroom);
        I(headroom_slow) <+ 1e-3 * tau_couple * ddt(V(headroom_slow));
        I(vdd, vaes) <+ g_couple * (headroom - V(headroom_slow));
        I(vdd, vaes) <+ c_couple * ddt(headroom);

        // V_AES capacitor
        I(vaes, vss) <+ c_aes * ddt(V(vaes, vss));

        // bleed ring and bank on V_AES, reference ring on VREF
        i_bleed = bleed_current * supply_law(V(vaes, vss), ring_supply, bleed_threshold, bleed_exponent, smoothing);
        I(vaes, vss) <+ i_bleed;
        I(vref, vss) <+ ref_share * bleed_current
            * supply_law(V(vref, vss), ring_supply, bleed_threshold, bleed_exponent, smoothing);

        // ring phases in cycles
        // The phases stand still in the operating point, where $abstime is zero, and run from
        // the first time step. The leak only gives the operating point a solution.
        f_bleed = bleed_freq * supply_law(V(vaes, vss), ring_supply, bleed_ring_threshold, bleed_ring_exponent, smoothing);
        f_ref = ref_freq * supply_law(V(vref, vss), ring_supply, ref_ring_threshold, ref_ring_exponent, smoothing);
        f_div = div_freq * supply_law(div_ratio * supply, ring_supply, div_ring_threshold, div_ring_exponent, smoothing);
        // level shifters and clock buffers, charged from VDD once per ring cycle
        I(vdd, vss) <+ shifter_capacitance * supply * (f_bleed + f_ref + f_div);

        running = ($abstime > 0.0) ? 1.0 : 0.0;
        phase_scale = 1e-12;
        I(phase_bleed) <+ phase_scale * (ddt(V(phase_bleed)) - running * f_bleed + V(phase_bleed) / phase_leak_time);
        I(phase_ref) <+ phase_scale * (ddt(V(phase_ref)) - running * f_ref + V(phase_ref) / phase_leak_time);
        I(phase_div) <+ phase_scale * (ddt(V(phase_div)) - running * f_div + V(phase_div) / phase_leak_time);

        // level-shifted ring clocks
        V(ck_bleed, vss) <+ 0.5 * supply * (1.0 + tanh(edge_sharpness * sin(2.0 * `M_PI * V(phase_bleed))));
        V(ck_ref, vss) <+ 0.5 * supply * (1.0 + tanh(edge_sharpness * sin(2.0 * `M_PI * V(phase_ref))));
        V(ck_div, vss) <+ 0.5 * supply * (1.0 + tanh(edge_sharpness * sin(2.0 * `M_PI * V(phase_div))));
    end
endmodule
