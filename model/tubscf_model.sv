`timescale 1ns/1ps

// Real-number model of the tubscf switched-capacitor biquad, one charge balance a phase and amplifier.
module tubscf_model #(
    // Defaults are those characterised at the typical corner on the extracted core.

    // CAPACITORS
    // A mode array (suffix h or l) is in only while the retimed FSEL is high (h) or low (l).
    parameter real unit_f = 34.45e-15,          // one 4 x 4 um cap_mim_m3_1
    parameter real count_ca = 26,
    parameter real count_cah = 13,
    parameter real count_cb = 104,
    parameter real count_cbh = 245,
    parameter real count_c3 = 7,
    parameter real count_c4 = 61,
    parameter real count_c4h = 29,
    parameter real count_c5 = 19,
    parameter real count_c5l = 10,
    parameter real count_c6 = 22,
    parameter real count_c6l = 15,
    parameter real count_c7 = 11,
    parameter real count_c7l = 6,
    parameter real count_cin1 = 20,
    parameter real count_cin1l = 15,
    parameter real inn1_f = 98.7e-15,           // INN1 to ground: amplifier input and wiring
    parameter real inn2_f = 108.2e-15,
    parameter real inn1_fsel_f = 101.7e-15,     // with the top-plate wiring of the FSEL-high arrays
    parameter real inn2_fsel_f = 123.2e-15,

    // AMPLIFIER 1
    parameter real offset1_v = 0.0,
    parameter real curve1_k1 = -5.290e-4,       // INN - VCM against OUT - VCM, from the DC sweep
    parameter real curve1_k2 = -5.89e-6,
    parameter real curve1_k3 = 1.637e-4,
    parameter real curve1_k4 = -7.95e-5,
    parameter real curve1_k5 = -1.910e-3,
    parameter real curve1_k6 = 3.94e-4,
    parameter real curve1_k7 = 6.229e-3,
    parameter real curve1_k8 = -9.91e-4,
    parameter real curve1_k9 = -7.816e-3,
    parameter real low1_v = 0.158,
    parameter real high1_v = 1.604,
    parameter real gbw1_p1_hz = 30.5e6,         // gain-bandwidth product with this phase's load
    parameter real gbw1_p2_hz = 30.4e6,
    parameter real rise1_p1_v_per_us = 30.7,
    parameter real fall1_p1_v_per_us = 25.1,
    parameter real rise1_p2_v_per_us = 30.1,
    parameter real fall1_p2_v_per_us = 22.3,
    parameter real gbw1_p1_fsel_hz = 30.5e6,    // the same with the FSEL-high loads
    parameter real gbw1_p2_fsel_hz = 30.4e6,
    parameter real rise1_p1_fsel_v_per_us = 30.6,
    parameter real fall1_p1_fsel_v_per_us = 25.7,
    parameter real rise1_p2_fsel_v_per_us = 29.0,
    parameter real fall1_p2_fsel_v_per_us = 20.0,

    // AMPLIFIER 2
    parameter real offset2_v = 0.0,
    parameter real curve2_k1 = -5.290e-4,
    parameter real curve2_k2 = -5.89e-6,
    parameter real curve2_k3 = 1.637e-4,
    parameter real curve2_k4 = -7.95e-5,
    parameter real curve2_k5 = -1.910e-3,
    parameter real curve2_k6 = 3.94e-4,
    parameter real curve2_k7 = 6.229e-3,
    parameter real curve2_k8 = -9.91e-4,
    parameter real curve2_k9 = -7.816e-3,
    parameter real low2_v = 0.158,
    parameter real high2_v = 1.604,
    parameter real gbw2_p1_hz = 30.4e6,
    parameter real gbw2_p2_hz = 30.3e6,
    parameter real rise2_p1_v_per_us = 29.5,
    parameter real fall2_p1_v_per_us = 21.5,
    parameter real rise2_p2_v_per_us = 27.4,
    parameter real fall2_p2_v_per_us = 17.5,
    parameter real gbw2_p1_fsel_hz = 30.4e6,
    parameter real gbw2_p2_fsel_hz = 30.3e6,
    parameter real rise2_p1_fsel_v_per_us = 29.6,
    parameter real fall2_p1_fsel_v_per_us = 21.6,
    parameter real rise2_p2_fsel_v_per_us = 26.5,
    parameter real fall2_p2_fsel_v_per_us = 15.9,

    // SIGNAL SWITCH
    parameter real switch_g0 = 0.00450079,       // on-conductance of one signal switch, S/V^k in its level about VCM
    parameter real switch_g1 = -0.0146642,
    parameter real switch_g2 = -0.00520051,
    parameter real switch_g3 = 0.0951742,
    parameter real switch_g4 = 0.419636,
    parameter real switch_g5 = -0.466823,
    parameter real switch_g6 = -4.67275,
    parameter real switch_g7 = 0.557929,
    parameter real switch_g8 = 26.4071,
    parameter real switch_g9 = 2.96397,
    parameter real switch_g10 = -75.4274,
    parameter real switch_g11 = -7.53651,
    parameter real switch_g12 = 85.8251,
    parameter real switch_low_v = -0.5,         // range of the sweep the curve was fitted on
    parameter real switch_high_v = 0.5,

    // PHASE TIMING
    parameter real clock_delay_ns = 0.49,       // CLK edge to the early phase turning off
    parameter real p1d_delay_ns = 1.29,
    parameter real p2d_delay_ns = 1.84,
    parameter real strobe_hold_ns = 11.64,      // p2 off to VALID falling
    parameter real p2d_after_strobe_ns = 8.99,
    parameter real gap_ns = 4.44                // late group off to the other early group on
) (
    input wire clk, hold, fb1, fb2, sel1, sel2, fsel,
    input real vin, vcm,
    output real vout, atest,
    output logic valid
);

    // CAPACITANCES IN THE MODE IN EFFECT
    real ca, cb, c3, c4, c5, c6, c7, cin1;
    real inn1, inn2;
    bit m250 = 1'b0;                             // retimed FSEL, low from power-up to the first p2d edge

    // AMPLIFIER STATE, INDEX 1 OR 2
    // Voltages are deviations from VCM. An amplifier's island is its INN node with every top plate joined
    // to it; feedback is the capacitance from the island to OUT, drive the charge that the other plates
    // push onto it, and total every capacitance on it.
    real out [1:2];
    real since [1:2];
    real island [1:2];
    real feedback [1:2];
    real total [1:2];
    real drive [1:2];
    real tau [1:2];
    real rise [1:2];
    real fall [1:2];
    real offset [1:2];
    real k1 [1:2], k2 [1:2], k3 [1:2], k4 [1:2], k5 [1:2], k6 [1:2], k7 [1:2], k8 [1:2], k9 [1:2];
    real low [1:2], high [1:2];
    real phase_gbw [1:2][1:2];                   // by amplifier and phase, in the mode in effect
    real phase_rise [1:2][1:2];
    real phase_fall [1:2][1:2];

    // HELD CHARGES
    real held1, held2;                           // islands of CA and CB alone
    real input_charge;                           // CIN1 right plate, sampled at the end of p2
    real loop_charge;                            // C5 right plate, sampled at the end of p2
    real delayed_charge;                         // C7 right plate, sampled at the end of p2
    real input_sample, out2_sample;

    // PHASES
    logic p1 = 1'b0, p2 = 1'b0;
    real vin_lagged;
    real vin_last, vin_time, vin_slope;          // slope in V/ns
    real lag_ns;
    bit started = 1'b0;

    // AMPLIFIER CURVE AND SETTLING

    // INN - VCM that holds the output at u
    function automatic real input_error(input int amp, input real u);
        return offset[amp] + u * (k1[amp] + u * (k2[amp] + u * (k3[amp] + u * (k4[amp] + u * (k5[amp]
               + u * (k6[amp] + u * (k7[amp] + u * (k8[amp] + u * k9[amp]))))))));
    endfunction

    // Output at which the island's charge balance meets the amplifier curve. The loop gain is about
    // 1000, so three fixed-point steps settle it to rounding.
    function automatic real target(input int amp);
        real u;
        u = -(island[amp] + drive[amp]) / feedback[amp];
        repeat (3) u = (total[amp] * input_error(amp, u) - island[amp] - drive[amp]) / feedback[amp];
        if (vcm + u < low[amp]) u = low[amp] - vcm;
        if (vcm + u > high[amp]) u = high[amp] - vcm;
        return u;
    endfunction

    // Linear settling at tau, slewing while the linear rate would exceed the slew rate
    function automatic real settle(input real start, input real goal, input real span_ns,
                                   input real tau_ns, input real rise_v_per_ns, input real fall_v_per_ns);
        real error, size, rate, slewing;
        error = goal - start;
        size = (error > 0.0) ? error : -error;
        rate = (error > 0.0) ? rise_v_per_ns : fall_v_per_ns;
        if (size <= rate * tau_ns)
            return goal - error * $exp(-span_ns / tau_ns);
        slewing = (size - rate * tau_ns) / rate;
        if (span_ns <= slewing)
            return start + ((error > 0.0) ? rate : -rate) * span_ns;
        return goal - ((error > 0.0) ? rate : -rate) * tau_ns * $exp(-(span_ns - slewing) / tau_ns);
    endfunction

    // SWITCH TRACKING
    function automatic real switch_ohm(input real level);
        real u;
        u = level;
        if (u < switch_low_v) u = switch_low_v;
        if (u > switch_high_v) u = switch_high_v;
        return 1.0 / (switch_g0 + u * (switch_g1 + u * (switch_g2 + u * (switch_g3 + u * (switch_g4
               + u * (switch_g5 + u * (switch_g6 + u * (switch_g7 + u * (switch_g8 + u * (switch_g9
               + u * (switch_g10 + u * (switch_g11 + u * switch_g12))))))))))));
    endfunction

    // A branch that tracks a moving level in p2 holds it less the drop that its current makes across the
    // bottom-plate switch at that level and the top-plate switch at VCM. The drop grows with the slope, and
    // its level dependence is the dominant distortion at slow_cold.
    function automatic real tracked(input real level, input real slope_v_per_ns, input real branch_f);
        return level - (switch_ohm(level) + switch_ohm(0.0)) * branch_f * slope_v_per_ns * 1e9;
    endfunction

    function automatic real island_voltage(input int amp);
        return (island[amp] + drive[amp] + feedback[amp] * out[amp]) / total[amp];
    endfunction

    task automatic advance(input int amp);
        real now;
        now = $realtime;
        if (amp == 1 && fb1) out[1] = offset1_v;
        else if (amp == 2 && fb2) out[2] = offset2_v;
        else out[amp] = settle(out[amp], target(amp), now - since[amp], tau[amp], rise[amp], fall[amp]);
        since[amp] = now;
        show;
    endtask

    task automatic configure(input int amp, input real charge, input real fb_f, input real sum_f,
                             input int phase);
        island[amp] = charge;
        feedback[amp] = fb_f;
        total[amp] = sum_f;
        drive[amp] = 0.0;
        tau[amp] = sum_f / (fb_f * 2.0 * 3.141592653589793 * phase_gbw[amp][phase]) * 1e9;
        rise[amp] = phase_rise[amp][phase] * 1e-3;
        fall[amp] = phase_fall[amp][phase] * 1e-3;
    endtask

    // Charge left on the island of CA or CB once the top plates open
    function automatic real held_charge(input int amp, input real integrating_f, input real parasitic_f);
        real node;
        node = island_voltage(amp);
        return integrating_f * (node - out[amp]) + parasitic_f * node;
    endfunction

    // HOLDING CONFIGURATIONS
    task automatic hold_amp1;
        configure(1, held1, ca, ca + inn1, 2);
    endtask

    task automatic hold_amp2;
        configure(2, held2, cb, cb + inn2, 1);
    endtask

    // MODE ARRAYS
    task automatic use_mode;
        ca = (count_ca + (m250 ? count_cah : 0.0)) * unit_f;
        cb = (count_cb + (m250 ? count_cbh : 0.0)) * unit_f;
        c3 = count_c3 * unit_f;
        c4 = (count_c4 + (m250 ? count_c4h : 0.0)) * unit_f;
        c5 = (count_c5 + (m250 ? 0.0 : count_c5l)) * unit_f;
        c6 = (count_c6 + (m250 ? 0.0 : count_c6l)) * unit_f;
        c7 = (count_c7 + (m250 ? 0.0 : count_c7l)) * unit_f;
        cin1 = (count_cin1 + (m250 ? 0.0 : count_cin1l)) * unit_f;
        inn1 = m250 ? inn1_fsel_f : inn1_f;
        inn2 = m250 ? inn2_fsel_f : inn2_f;

        phase_gbw[1][1] = m250 ? gbw1_p1_fsel_hz : gbw1_p1_hz;
        phase_gbw[1][2] = m250 ? gbw1_p2_fsel_hz : gbw1_p2_hz;
        phase_gbw[2][1] = m250 ? gbw2_p1_fsel_hz : gbw2_p1_hz;
        phase_gbw[2][2] = m250 ? gbw2_p2_fsel_hz : gbw2_p2_hz;
        phase_rise[1][1] = m250 ? rise1_p1_fsel_v_per_us : rise1_p1_v_per_us;
        phase_rise[1][2] = m250 ? rise1_p2_fsel_v_per_us : rise1_p2_v_per_us;
        phase_rise[2][1] = m250 ? rise2_p1_fsel_v_per_us : rise2_p1_v_per_us;
        phase_rise[2][2] = m250 ? rise2_p2_fsel_v_per_us : rise2_p2_v_per_us;
        phase_fall[1][1] = m250 ? fall1_p1_fsel_v_per_us : fall1_p1_v_per_us;
        phase_fall[1][2] = m250 ? fall1_p2_fsel_v_per_us : fall1_p2_v_per_us;
        phase_fall[2][1] = m250 ? fall2_p1_fsel_v_per_us : fall2_p1_v_per_us;
        phase_fall[2][2] = m250 ? fall2_p2_fsel_v_per_us : fall2_p2_v_per_us;

        // amplifier 2 follows VIN through C3 in p2 with its closed-loop lag
        lag_ns = (cb + c4 + c3 + inn2) / (cb * 2.0 * 3.141592653589793 * phase_gbw[2][2]) * 1e9;
    endtask

    // Called at p2d's falling edge, with every phase switch open and both amplifiers holding. An array
    // that leaves takes the charge on its plates, which go to VCM, and one that joins comes from VCM with
    // none, so each island keeps the charge of what stays. C6 is empty at this edge and C4 is cleared in
    // the next p1, so their mode arrays need no bookkeeping.
    task automatic change_mode(input bit to_250k);
        real node;
        advance(1);
        advance(2);
        if (to_250k) begin
            input_charge = input_charge * count_cin1 / (count_cin1 + count_cin1l);
            loop_charge = loop_charge * count_c5 / (count_c5 + count_c5l);
            delayed_charge = delayed_charge * count_c7 / (count_c7 + count_c7l);
        end else begin
            node = island_voltage(1);
            held1 = held1 - count_cah * unit_f * (node - out[1]) - (inn1_fsel_f - inn1_f) * node;
            node = island_voltage(2);
            held2 = held2 - count_cbh * unit_f * (node - out[2]) - (inn2_fsel_f - inn2_f) * node;
        end
        m250 = to_250k;
        use_mode;
        hold_amp1;
        hold_amp2;
    endtask

    // SET-UP
    initial begin
        offset[1] = offset1_v;
        k1[1] = curve1_k1; k2[1] = curve1_k2; k3[1] = curve1_k3; k4[1] = curve1_k4;
        k5[1] = curve1_k5; k6[1] = curve1_k6; k7[1] = curve1_k7;
        k8[1] = curve1_k8; k9[1] = curve1_k9;
        offset[2] = offset2_v;
        k1[2] = curve2_k1; k2[2] = curve2_k2; k3[2] = curve2_k3; k4[2] = curve2_k4;
        k5[2] = curve2_k5; k6[2] = curve2_k6; k7[2] = curve2_k7;
        k8[2] = curve2_k8; k9[2] = curve2_k9;

        low[1] = low1_v; high[1] = high1_v;
        low[2] = low2_v; high[2] = high2_v;

        use_mode;
        held1 = 0.0;
        held2 = 0.0;
        input_charge = 0.0;
        loop_charge = 0.0;
        delayed_charge = 0.0;
        input_sample = 0.0;
        out2_sample = 0.0;
        out[1] = 0.0;
        out[2] = 0.0;
        since[1] = 0.0;
        since[2] = 0.0;
        hold_amp1;
        hold_amp2;

        vout = 0.0;
        valid = 1'b0;
        vin_time = -1.0;
        vin_slope = 0.0;
    end

    always @(vin) vin_lagged <= #(lag_ns) vin;

    always @(vin) begin
        if (vin_time >= 0.0 && $realtime > vin_time) vin_slope = (vin - vin_last) / ($realtime - vin_time);
        vin_last = vin;
        vin_time = $realtime;
    end

    // END OF P2, START OF P1
    always @(posedge clk) begin
        if (!started) begin
            vin_lagged = vin;
            started = 1'b1;
        end
        #(clock_delay_ns);

        if (p2) begin
            advance(1);
            drive[2] = c4 * out[1] + c3 * (vin_lagged - vcm);
            advance(2);

            // the p2 top plates open, so every input branch holds VIN of this instant as its switches pass it;
            // VOUT follows VIN through C3 alone, at K3 of its slope
            input_sample = vin - vcm;
            out2_sample = out[2];
            drive[2] = c4 * out[1] + c3 * tracked(input_sample, vin_slope, c3);
            held2 = held_charge(2, cb, inn2);
            input_charge = -cin1 * tracked(input_sample, vin_slope, cin1);
            loop_charge = -c5 * tracked(out2_sample, -c3 / cb * vin_slope, c5);
            delayed_charge = -c7 * tracked(input_sample, vin_slope, c7);
            p2 = 1'b0;
            hold_amp2;

            #(strobe_hold_ns);
            advance(2);
            vout = vcm + out[2];
            valid = 1'b0;

            // p2d opens after the strobe and retimes FSEL, and p1 waits the gap behind it
            #(p2d_after_strobe_ns);
            if (fsel !== 1'b0 && fsel !== 1'b1)
                $error("FSEL is %b at p2d's falling edge, so the mode stays as it was", fsel);
            else if (fsel != m250)
                change_mode(fsel);
            #(gap_ns);
        end

        if (!hold) begin
            p1 = 1'b1;
            #(p1d_delay_ns);

            // right plates of CIN1, C5, C6 join INN1, and C7's joins INN2
            advance(1);
            advance(2);
            configure(1, held1 + input_charge + loop_charge, ca + c6, ca + c6 + cin1 + c5 + inn1, 1);
            configure(2, held2 + delayed_charge, cb, cb + c7 + inn2, 1);
        end
    end

    // END OF P1, START OF P2
    always @(negedge clk) begin
        #(clock_delay_ns);

        if (p1) begin
            advance(1);
            advance(2);
            held1 = held_charge(1, ca, inn1);
            held2 = held_charge(2, cb, inn2);
            p1 = 1'b0;
            hold_amp1;
            hold_amp2;
            #(p1d_delay_ns + gap_ns);
        end

        if (!hold) begin
            p2 = 1'b1;
            valid = 1'b1;
            #(p2d_delay_ns);

            // C4 and C3 join INN2, reset in p1, so the island keeps CB's charge
            advance(1);
            advance(2);
            configure(2, held2, cb, cb + c4 + c3 + inn2, 2);
            drive[2] = c4 * out[1] + c3 * (vin_lagged - vcm);
        end
    end

    // TEST MODE
    // The feedback switch shorts the integrating capacitor, so the island keeps only the parasitic's charge.
    task automatic short_integrator(input int amp);
        out[amp] = offset[amp];
        since[amp] = $realtime;
        if (amp == 1) begin
            held1 = inn1 * offset1_v;
            hold_amp1;
        end else begin
            held2 = inn2 * offset2_v;
            hold_amp2;
        end
        show;
    endtask

    always @(fb1) short_integrator(1);
    always @(fb2) short_integrator(2);

    // ATEST MUX
    // Both selected shorts the two outputs through equal mux switches, taken as their mean.
    task automatic show;
        if (sel1 && sel2) atest = vcm + 0.5 * (out[1] + out[2]);
        else if (sel1) atest = vcm + out[1];
        else if (sel2) atest = vcm + out[2];
        else atest = 0.0;
    endtask

    always @(sel1, sel2, vcm) show;

endmodule
