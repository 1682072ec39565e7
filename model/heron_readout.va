// Behavioural model of the Heron readout for long records.
`include "constants.vams"
`include "disciplines.vams"

module heron_readout(vdd, vss, iref, vref, sens_a, sens_b, out, preset, cal);
    inout vdd, vss, iref, vref, sens_a, sens_b, out, preset, cal;
    electrical vdd, vss, iref, vref, sens_a, sens_b, out, preset, cal;
    electrical lna;       // LNA pair output, a1 times the input difference
    electrical sub;       // subtractor output about vref
    electrical hold;      // differential hold voltage, hold_p - hold_n
    electrical noise_in;  // input-referred noise voltage

    // Defaults are the typical corner's block parameters from the model bench
    // (signoff sim at tt on commit fdd7a26 with the leakage sign corrected).
    // The model bench writes those of its own corner in their place.

    // ARRAY BIAS AND TRIM
    parameter real i_bias = 1.0004e-6 from [0:inf);
    parameter real i_ped = 127.8e-9 from (0:inf);
    parameter real g_t = 369.7e-9 from [0:inf);

    // SIGNAL CHAIN
    parameter real a1 = 49.88 from (0:inf);
    parameter real f1 = 3213 from (0:inf);
    parameter real a2 = 19.84 from (0:inf);
    parameter real f2 = 36.28e3 from (0:inf);
    parameter real vos = -2.34e-6;
    parameter real out_low = 0.0313;
    parameter real out_high = 1.736;
    parameter real clip_width = 0.02 from (0:inf);
    parameter real r_out = 1e3 from (0:inf);

    // CALIBRATION AND HOLD
    parameter real c_h = 20.12e-12 from (0:inf);
    parameter real g_cal = 1.643e-9 from (0:inf);
    parameter real i_cal_max = 5e-9 from (0:inf);
    parameter real i_cal_up = 0.940e-9 from [0:inf);    // limit raising vd, 0 for i_cal_max
    parameter real i_cal_down = 0.473e-9 from [0:inf);  // limit lowering vd, 0 for i_cal_max
    parameter real g_preset = 8.42e-6 from [0:inf);
    parameter real i_leak = -49.8e-15;
    parameter real g_leak = -3.13e-15;
    parameter real hold_max = 0.9 from (0:inf);
    (* type="instance" *) parameter integer tie = 0 from [0:1];  // held state for .op, .ac, .noise

    // SWITCHES AND SUPPLY
    parameter real v_switch = 0.05 from (0:inf);
    parameter real v_on = 1.0 from (0:inf);
    parameter real v_on_width = 0.1 from (0:inf);
    parameter real i_supply = 20.15e-6 from [0:inf);
    parameter real r_iref = 600e3 from (0:inf);

    // NOISE
    parameter real en_white = 96.1e-9 from [0:inf);
    parameter real en_flicker = 545e-9 from [0:inf);

    // Internal nodes are solved as currents through g_node, so that their
    // rows in the matrix sit near those of the bench's own nodes.
    localparam real g_node = 1e-3;
    localparam real tie_ratio = 1e-9;
    localparam real g_rail = 1e-6;  // hold nodes against their rails

    real supply, cal_on, preset_on, hold_on;
    real vd, steer, vin, i_cal, i_limit, i_hold, hold_scale, target;

    analog function real step_limit;
        input value, previous, step;
        real value, previous, step;
        begin
            if (value > previous + step)
                step_limit = previous + step;
            else if (value < previous - step)
                step_limit = previous - step;
            else
                step_limit = value;
        end
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x > 0)
                softplus = x + width * ln(1 + exp(-x / width));
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        // SUPPLY AND SWITCHES
        // The held state takes the supply as up, because vdd reads 0 in the
        // first Newton iteration and the trim would have no slope there.
        if (tie)
            supply = 1;
        else
            supply = 0.5 * (1 + tanh((V(vdd, vss) - v_on) / v_on_width));
        cal_on = 0.5 * (1 + tanh((V(cal, vss) - 0.5 * V(vdd, vss)) / v_switch));
        preset_on = 0.5 * (1 + tanh((V(preset, vss) - 0.5 * V(vdd, vss)) / v_switch));
        hold_on = (1 - cal_on) * (1 - preset_on);

        I(vdd, vss) <+ supply * i_supply;
        I(iref, vss) <+ V(iref, vss) / r_iref;

        // ARRAY CURRENTS
        // Both arrays are fed from vdd. A positive vd adds to array A, so
        // sens_a and out rise with vd, up to the pair's full steer of i_ped.
        // The degenerated pair stays linear further than tanh does: x over
        // the fourth root of 1 + x^4 keeps its slope within 3% to 0.35 of
        // full steer, as the trim_gm sweep does.
        // Newton steps of vd are held to 50 mV, since a longer first step
        // lands where the trim is flat.
        vd = $limit(V(hold, vss), step_limit, 0.05);
        steer = g_t * vd / i_ped;
        I(vdd, sens_a) <+ supply * (i_bias + i_ped + i_ped * steer / pow(1 + pow(steer, 4), 0.25));
        I(vdd, sens_b) <+ supply * (i_bias + i_ped);

        // INPUT NOISE
        I(noise_in, vss) <+ g_node * V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(pow(g_node * en_white, 2), "white");
        I(noise_in, vss) <+ flicker_noise(pow(g_node * en_flicker, 2), 1, "flicker");

        // LNA PAIR AND SUBTRACTOR
        // out rises with sens_a - sens_b.
        vin = V(sens_a, sens_b) + vos + V(noise_in, vss);
        I(lna, vss) <+ g_node * (V(lna, vss) - a1 * vin);
        I(lna, vss) <+ g_node * ddt(V(lna, vss) / (`M_TWO_PI * f1));
        I(sub, vss) <+ g_node * (V(sub, vss) - a2 * V(lna, vss));
        I(sub, vss) <+ g_node * ddt(V(sub, vss) / (`M_TWO_PI * f2));

        // OUTPUT, SOFT CLIPPED
        target = V(vref, vss) + V(sub, vss);
        target = out_low + softplus(target - out_low, clip_width)
               - softplus(target - out_high, clip_width);
        I(out, vss) <+ (V(out, vss) - supply * target) / r_out;

        // HOLD PAIR
        // i_cal is positive when out is above vref, and calibration must
        // then pull vd down, so it enters with a minus sign. Its slew limit
        // may differ between the two directions. i_leak and g_leak are the
        // current into hold_p less that into hold_n, the opposite of what
        // the sources that hold the nodes in the model bench feed in. Beyond
        // hold_max the hold nodes meet their rails.
        if (V(out, vref) > 0)
            i_limit = (i_cal_down > 0) ? i_cal_down : i_cal_max;
        else
            i_limit = (i_cal_up > 0) ? i_cal_up : i_cal_max;
        i_cal = i_limit * tanh(g_cal * V(out, vref) / i_limit);
        if (tie) begin
            // Held state for .op, .ac and .noise: a loop far below the band
            // puts out on vref at DC, and leakage is left out. It senses the
            // subtractor ahead of the clip, so that Newton keeps its slope
            // while out is clipped in the first iterations.
            i_hold = -tie_ratio * g_cal * V(sub, vss);
            hold_scale = g_node / (tie_ratio * g_cal);
        end else begin
            i_hold = -cal_on * i_cal - preset_on * g_preset * vd
                   + hold_on * (i_leak + g_leak * vd);
            hold_scale = g_node * 1e-3 / c_h;
        end
        // The hold row is divided by the loop's own conductance in the held
        // state and by c_h per millisecond otherwise, to keep it near g_node.
        i_hold = i_hold - g_rail * (softplus(vd - hold_max, 0.01)
                                    - softplus(-vd - hold_max, 0.01));
        I(hold, vss) <+ hold_scale * (ddt(c_h * vd) - i_hold);
    end
endmodule
