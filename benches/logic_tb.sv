`timescale 1ns/1ps

module logic_tb;

    localparam real period = 500.0;
    localparam real vcm_level = 0.9;
    localparam real supply = 1.8;
    localparam real full_scale = 1.6;

    // The model's finite-gain error is under 0.05% of its output, 0.4 mV at the 0.8 V end of
    // full scale, and it settles in a few tens of ns of the 240 ns phase. 1.6 mV (0.1% of full
    // scale) covers both and is under a twelfth of the 20 mV that a gain off by a factor of 2
    // gives at the smallest output used here (40 mV).
    localparam real quiet_tolerance = 1.6e-3;
    // with noise on the output carries about 1 mV rms, so six sigma is added and rounded up
    localparam real noisy_tolerance = 8.0e-3;
    localparam real quiet_hold_tolerance = 10.0e-6;
    localparam real common_mode_tolerance = 1.0e-3;

    // past full scale the outputs stop at the OTA's swing, 0.13 and 1.67 V at tt by the model
    // bench's sweep, and within the supplies
    localparam real swing_low = 0.05;
    localparam real swing_high = 1.75;
    localparam real clipped_minimum = 0.9;

    // a gain pin that moves this close to a phi1 edge may be taken on either side of it
    localparam real edge_window = 1.0;
    // range and ready may only move this soon after a phi1 edge or a reset, and swap and sign
    // this soon after a phi2 edge or a reset
    localparam real move_window = 2.0;

    localparam integer max_edges = 256;
    localparam integer max_reports = 40;
    localparam real time_limit = 200000.0;

    // check groups
    localparam integer ready_startup = 0;
    localparam integer ready_steady = 1;
    localparam integer range_startup = 2;
    localparam integer range_steady = 3;
    localparam integer range_waiting = 4;
    localparam integer range_to_x8 = 5;
    localparam integer range_to_x2 = 6;
    localparam integer range_near_edge = 7;
    localparam integer moves = 8;
    localparam integer reset_drop = 9;
    localparam integer reset_state = 10;
    localparam integer held_at_vcm = 11;
    localparam integer x8_positive = 12;
    localparam integer x8_negative = 13;
    localparam integer x2_positive = 14;
    localparam integer x2_negative = 15;
    localparam integer clipped = 16;
    localparam integer common_mode = 17;
    localparam integer either_range = 18;
    localparam integer x8_crossed = 19;
    localparam integer x2_crossed = 20;
    localparam integer sign_first = 21;
    localparam integer sign_plain = 22;
    localparam integer sign_crossed = 23;
    localparam integer sign_straight = 24;
    localparam integer sign_range_start = 25;
    localparam integer sign_near_edge = 26;
    localparam integer sign_held = 27;
    localparam integer groups = 28;

    real vinp, vinn, voutp, voutn, vcm, vdd, vss;
    logic phi1, phi2, gain, chop, rst_n;
    logic range, ready, sign;

    lugsca_model dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(chop), .rst_n(rst_n),
        .range(range), .ready(ready), .sign(sign), .vdd(vdd), .vss(vss)
    );

    integer noise_on;
    real tolerance;
    real hold_tolerance;
    real cm_tolerance;

    integer checks;
    integer failures;
    string group_name [groups];
    integer group_checks [groups];
    integer group_failures [groups];
    integer group_minimum [groups];

    task automatic check(input integer group, input bit pass, input string what);
        checks = checks + 1;
        group_checks[group] = group_checks[group] + 1;
        if (!pass) begin
            failures = failures + 1;
            group_failures[group] = group_failures[group] + 1;
            if (failures <= max_reports)
                $display("FAIL at %0.3f ns, %s: %s", $realtime, group_name[group], what);
        end
    endtask

    function automatic bit near(input real value, input real expected, input real limit);
        // false for NaN as well
        return (value - expected <= limit) && (expected - value <= limit);
    endfunction

    // clocks: phi1 high 10..240 ns, phi2 high 250..490 ns of each 500 ns period
    initial begin
        phi1 = 1'b0;
        phi2 = 1'b0;
        forever begin
            #10 phi1 = 1'b1;
            #230 phi1 = 1'b0;
            #10 phi2 = 1'b1;
            #240 phi2 = 1'b0;
            #10;
        end
    end

    // expected control state, from the gain and chop pins as the bench drives them
    integer edges;
    logic pin_at [0:max_edges];
    bit pin_near_edge [0:max_edges];
    logic chop_at [0:max_edges];
    bit chop_near_edge [0:max_edges];
    real last_change;
    real last_chop_change;
    real last_edge;
    real previous_edge;
    real last_reset;
    bit reset_in_period;

    logic range_seen;
    logic ready_seen;
    integer range_moves;
    integer ready_moves;
    integer stray_moves;

    initial begin
        edges = 0;
        pin_at[0] = 1'b0;
        chop_at[0] = 1'b0;
        chop_near_edge[0] = 1'b0;
        last_change = -1000.0;
        last_chop_change = -1000.0;
        last_edge = -1000.0;
        previous_edge = -1000.0;
        last_reset = 0.0;
        reset_in_period = 1'b1;
        range_moves = 0;
        ready_moves = 0;
        stray_moves = 0;
    end

    always @(gain) last_change = $realtime;
    always @(chop) last_chop_change = $realtime;

    always @(negedge rst_n) begin
        last_reset = $realtime;
        edges = 0;
        reset_in_period = 1'b1;
    end

    always @(posedge rst_n) begin
        range_seen = range;
        ready_seen = ready;
        range_moves = 0;
        ready_moves = 0;
    end

    always @(range) begin
        range_moves = range_moves + 1;
        if ($realtime - last_edge > move_window && $realtime - last_reset > move_window)
            stray_moves = stray_moves + 1;
    end

    always @(ready) begin
        ready_moves = ready_moves + 1;
        if ($realtime - last_edge > move_window && $realtime - last_reset > move_window)
            stray_moves = stray_moves + 1;
    end

    always @(posedge phi1) begin
        previous_edge = last_edge;
        last_edge = $realtime;
        reset_in_period = rst_n !== 1'b1;
        if (rst_n === 1'b1) begin
            if (edges == max_edges) $fatal(1, "logic_tb: more than %0d edges without a reset", max_edges);
            edges = edges + 1;
            pin_at[edges] = gain;
            pin_near_edge[edges] = moved_near_edge(last_change);
            chop_at[edges] = chop;
            chop_near_edge[edges] = moved_near_edge(last_chop_change);
        end
        #5 check_edge();
    end

    // just before this edge or just after the one before
    function automatic bit moved_near_edge(input real change);
        return last_edge - change < edge_window ||
            (change > previous_edge && change - previous_edge < edge_window);
    endfunction

    task automatic check_edge;
        logic expected;
        logic earlier;
        logic later;
        integer group;
        if (rst_n !== 1'b1) begin
            check(reset_state, range === 1'b0 && ready === 1'b0 && sign === 1'b0 && dut.swap === 1'b0,
                  $sformatf("range %b, ready %b, sign %b, swap %b while rst_n is low",
                            range, ready, sign, dut.swap));
            return;
        end

        check(edges <= 3 ? ready_startup : ready_steady, ready === (edges >= 3),
              $sformatf("ready %b after edge %0d since reset", ready, edges));

        if (edges < 3) begin
            check(range_startup, range === 1'b0,
                  $sformatf("range %b after edge %0d since reset", range, edges));
        end else if (pin_near_edge[edges - 2]) begin
            earlier = pin_at[edges - 3];
            later = pin_at[edges - 1];
            check(range_near_edge, range === earlier || range === later,
                  $sformatf("range %b after edge %0d, pin moved near edge %0d from %b to %b",
                            range, edges, edges - 2, earlier, later));
        end else begin
            expected = pin_at[edges - 2];
            if (expected !== pin_at[edges - 3])
                group = expected ? range_to_x8 : range_to_x2;
            else if (pin_at[edges - 1] !== expected || pin_at[edges] !== expected)
                group = range_waiting;
            else
                group = range_steady;
            check(group, range === expected,
                  $sformatf("range %b after edge %0d, pin was %b on edge %0d",
                            range, edges, expected, edges - 2));
        end

        check(moves, stray_moves == 0 && range_moves == (range !== range_seen ? 1 : 0) &&
                     ready_moves == (ready !== ready_seen ? 1 : 0),
              $sformatf("range moved %0d and ready %0d times in the period, %0d away from an edge",
                        range_moves, ready_moves, stray_moves));
        range_seen = range;
        ready_seen = ready;
        range_moves = 0;
        ready_moves = 0;
        stray_moves = 0;
    endtask

    // inputs: for each expected range, four magnitudes inside full scale, both signs, then one
    // that clips; a pin taken near an edge gets an input inside full scale in either range.
    // With chop high an odd count of steps inside the 0.75 V chopped full scale gives both
    // crossed and straight conversions inputs of both signs.
    localparam integer steps = 8;
    real x8_inputs [steps] = '{0.090, -0.090, 0.040, -0.040, 0.005, -0.005, 0.200, -0.200};
    real x2_inputs [steps] = '{0.350, -0.350, 0.150, -0.150, 0.020, -0.020, 0.700, -0.700};
    localparam integer chopped_steps = 5;
    real x8_chopped_inputs [chopped_steps] = '{0.090, -0.040, 0.005, -0.090, 0.040};
    real x2_chopped_inputs [chopped_steps] = '{0.350, -0.150, 0.020, -0.350, 0.150};
    localparam real either_input = 0.030;
    localparam real reset_input = 0.050;
    integer x8_step;
    integer x2_step;
    integer x8_chopped_step;
    integer x2_chopped_step;
    real vin;
    real sampled;
    logic read_range;
    integer expected_range;

    task automatic drive_input(input real value);
        vin = value;
        vinp = vcm_level + value / 2.0;
        vinn = vcm_level - value / 2.0;
    endtask

    // 1 = x8, 0 = x2, -1 either, -2 not converting
    function automatic integer range_of_period;
        if (rst_n !== 1'b1 || edges < 3) return -2;
        if (pin_near_edge[edges - 2]) return -1;
        return pin_at[edges - 2] ? 1 : 0;
    endfunction

    always @(posedge phi1) begin
        #20;
        expected_range = range_of_period();
        if (chop === 1'b1 && expected_range == 1) begin
            drive_input(x8_chopped_inputs[x8_chopped_step]);
            x8_chopped_step = (x8_chopped_step + 1) % chopped_steps;
        end else if (chop === 1'b1 && expected_range == 0) begin
            drive_input(x2_chopped_inputs[x2_chopped_step]);
            x2_chopped_step = (x2_chopped_step + 1) % chopped_steps;
        end else begin
            case (expected_range)
                1: begin drive_input(x8_inputs[x8_step]); x8_step = (x8_step + 1) % steps; end
                0: begin drive_input(x2_inputs[x2_step]); x2_step = (x2_step + 1) % steps; end
                -1: drive_input(either_input);
                default: drive_input(reset_input);
            endcase
        end
    end

    always @(negedge phi1) sampled = vinp - vinn;

    // the input moves away in phase 2, which a model that samples late would follow
    always @(posedge phi2) begin
        read_range = range;
        #20 drive_input(-vin / 2.0);
    end

    // expected sign, from the chop pin and the ranges that the model reports
    real last_phi2;
    logic swap_sampled;
    logic sign_after_edge;
    integer stray_sign_moves;
    logic read_sign;
    logic expected_sign;
    logic previous_swap;
    logic previous_range;
    integer previous_conversion;

    initial begin
        last_phi2 = -1000.0;
        stray_sign_moves = 0;
        previous_conversion = 0;
    end

    always @(sign or dut.swap)
        if ($realtime - last_phi2 > move_window && $realtime - last_reset > move_window)
            stray_sign_moves = stray_sign_moves + 1;

    always @(negedge phi1) swap_sampled = dut.swap;

    always @(posedge phi2) begin
        last_phi2 = $realtime;
        #(move_window) sign_after_edge = sign;
    end

    // swap for the conversion after edge n is chop as taken on edge n - 2, cleared when the range
    // changes on edge n and after a crossed conversion
    function automatic logic swap_by_rule(input logic chop_taken);
        return chop_taken && read_range === previous_range && previous_swap === 1'b0;
    endfunction

    task automatic check_sign;
        logic chop_early;
        logic chop_late;
        logic earlier;
        logic later;
        integer group;

        read_sign = sign;
        if (reset_in_period || rst_n !== 1'b1 || edges < 1) begin
            stray_sign_moves = 0;
            return;
        end

        check(sign_held, stray_sign_moves == 0 && read_sign === sign_after_edge && read_sign === swap_sampled,
              $sformatf("sign %b at the end of phase 2, %b after the phi2 edge, swap %b when phase 1 ended, %0d %s",
                        read_sign, sign_after_edge, swap_sampled, stray_sign_moves,
                        "moves of swap or sign away from a phi2 edge"));
        stray_sign_moves = 0;

        if (edges == 1) begin
            expected_sign = 1'b0;
            check(sign_first, read_sign === 1'b0,
                  $sformatf("sign %b on the first conversion after reset", read_sign));
        end else begin
            if (previous_conversion != edges - 1)
                $fatal(1, "logic_tb: conversion %0d has no sign on record", edges - 1);
            chop_early = chop_near_edge[edges - 2] ? chop_at[edges - 3] : chop_at[edges - 2];
            chop_late = chop_near_edge[edges - 2] ? chop_at[edges - 1] : chop_at[edges - 2];
            earlier = swap_by_rule(chop_early);
            later = swap_by_rule(chop_late);
            if (earlier !== later)
                group = sign_near_edge;
            else if (!chop_early && !chop_late)
                group = sign_plain;
            else if (read_range !== previous_range)
                group = sign_range_start;
            else if (previous_swap)
                group = sign_straight;
            else
                group = sign_crossed;
            expected_sign = swap_sampled === later ? later : earlier;
            check(group, read_sign === earlier || read_sign === later,
                  $sformatf("sign %b after edge %0d, expected %b (x%0d after x%0d, swap before %b)",
                            read_sign, edges, earlier, read_range ? 8 : 2, previous_range ? 8 : 2,
                            previous_swap));
        end

        // the next conversion follows the rule from the swap that this one sampled with, so that
        // one slip in the control fails once
        previous_swap = swap_sampled === 1'b1 || swap_sampled === 1'b0 ? swap_sampled : expected_sign;
        previous_range = read_range;
        previous_conversion = edges;
    endtask

    always @(posedge phi2) begin
        #120 check_held();
        #119 check_held();
        check_sign();
        if (!reset_in_period && rst_n === 1'b1 && edges >= 3) check_conversion();
    end

    task automatic check_held;
        if (rst_n === 1'b1 && edges >= 2) return;
        check(held_at_vcm, near(voutp, vcm, hold_tolerance) && near(voutn, vcm, hold_tolerance),
              $sformatf("outputs %0.6f and %0.6f V while preset, vcm %0.3f V", voutp, voutn, vcm));
    endtask

    function automatic bit past_full_scale(input real level);
        return level > full_scale / 2.0 || level < -full_scale / 2.0;
    endfunction

    task automatic check_conversion;
        real gain_of_range;
        real target;
        real output_difference;
        integer group;

        // the group follows the plan, and the expected output the range and sign that the model
        // reports
        if (expected_range == 1 && past_full_scale(8.0 * sampled) ||
            expected_range == 0 && past_full_scale(2.0 * sampled))
            group = clipped;
        else if (expected_range == 1 && expected_sign)
            group = x8_crossed;
        else if (expected_range == 0 && expected_sign)
            group = x2_crossed;
        else if (expected_range == 1)
            group = sampled > 0.0 ? x8_positive : x8_negative;
        else if (expected_range == 0)
            group = sampled > 0.0 ? x2_positive : x2_negative;
        else
            group = either_range;
        output_difference = voutp - voutn;

        if (group != clipped)
            check(common_mode, near((voutp + voutn) / 2.0, vcm, cm_tolerance),
                  $sformatf("output common mode %0.6f V", (voutp + voutn) / 2.0));

        if (read_range !== 1'b0 && read_range !== 1'b1 || read_sign !== 1'b0 && read_sign !== 1'b1) begin
            check(group, 1'b0, $sformatf("range %b, sign %b in phase 2", read_range, read_sign));
            return;
        end
        gain_of_range = read_range ? 8.0 : 2.0;
        target = gain_of_range * (read_sign ? -sampled : sampled);

        if (past_full_scale(target))
            check(group, output_difference * target > 0.0 &&
                         (output_difference > clipped_minimum || output_difference < -clipped_minimum) &&
                         voutp >= swing_low && voutp <= swing_high &&
                         voutn >= swing_low && voutn <= swing_high,
                  $sformatf("x%0d of %0.4f V, sign %b, gave %0.6f V (%0.6f, %0.6f), past full scale",
                            read_range ? 8 : 2, sampled, read_sign, output_difference, voutp, voutn));
        else
            check(group, near(output_difference, target, tolerance),
                  $sformatf("x%0d of %0.4f V, sign %b, gave %0.6f V, expected %0.6f V",
                            read_range ? 8 : 2, sampled, read_sign, output_difference, target));
    endtask

    // sequence steps
    task automatic wait_edges(input integer count);
        repeat (count) @(posedge phi1);
    endtask

    task automatic move_gain_in_phase2(input logic value);
        @(posedge phi2);
        #110 gain = value;
    endtask

    // a negative offset is taken from the edge after the next one
    task automatic move_gain_near_edge(input logic value, input real offset);
        @(posedge phi1);
        #(offset < 0.0 ? period + offset : offset) gain = value;
    endtask

    task automatic move_chop_in_phase2(input logic value);
        @(posedge phi2);
        #110 chop = value;
    endtask

    task automatic move_chop_near_edge(input logic value, input real offset);
        @(posedge phi1);
        #(offset < 0.0 ? period + offset : offset) chop = value;
    endtask

    task automatic release_in_phase2;
        @(posedge phi2);
        #150 rst_n = 1'b1;
    endtask

    task automatic check_reset_drop(input logic crossed);
        #0.1;
        check(reset_drop, crossed === 1'b1 && range === 1'b0 && ready === 1'b0 && sign === 1'b0 &&
                          dut.swap === 1'b0,
              $sformatf("range %b, ready %b, sign %b, swap %b just after rst_n fell (crossed before %b)",
                        range, ready, sign, dut.swap, crossed));
    endtask

    task automatic assert_reset_in_phase2;
        @(posedge phi2);
        #50 rst_n = 1'b0;
        check_reset_drop(1'b1);
        #1.9 check_held();
    endtask

    // the sequence places these in a conversion that is crossed, with swap high in phase 1 and
    // sign high in phase 2
    task automatic assert_reset_in_crossed_phase1;
        logic crossed;
        @(posedge phi1);
        #(move_window) crossed = dut.swap;
        #(100.0 - move_window) rst_n = 1'b0;
        check_reset_drop(crossed);
    endtask

    task automatic assert_reset_in_crossed_phase2;
        logic crossed;
        @(posedge phi2);
        #(move_window) crossed = sign;
        #(50.0 - move_window) rst_n = 1'b0;
        check_reset_drop(crossed);
        #1.9 check_held();
    endtask

    task automatic report_and_finish;
        bit complete;
        complete = 1'b1;
        for (int group = 0; group < groups; group++) begin
            $display("%-16s %4d checks, %4d failed", group_name[group], group_checks[group],
                     group_failures[group]);
            if (group_checks[group] < group_minimum[group]) begin
                $display("logic_tb: %s ran %0d checks of at least %0d", group_name[group],
                         group_checks[group], group_minimum[group]);
                complete = 1'b0;
            end
        end
        if (!complete) $fatal(1, "logic_tb: not every check ran, so no count is given");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    initial begin
        group_name = '{"ready_startup", "ready_steady", "range_startup", "range_steady",
                       "range_waiting", "range_to_x8", "range_to_x2", "range_near_edge", "moves",
                       "reset_drop", "reset_state", "held_at_vcm", "x8_positive", "x8_negative",
                       "x2_positive", "x2_negative", "clipped", "common_mode", "either_range",
                       "x8_crossed", "x2_crossed", "sign_first", "sign_plain", "sign_crossed",
                       "sign_straight", "sign_range_start", "sign_near_edge", "sign_held"};
        // A control that reports a wrong sign moves chopped conversions between the straight and
        // crossed groups, so those groups' floors are about half their counts.
        group_minimum = '{12, 146, 8, 115, 22, 4, 3, 6, 158, 3, 9, 34, 13, 11, 9, 9, 18, 129, 6,
                          8, 10, 4, 79, 16, 16, 4, 2, 155};
        for (int group = 0; group < groups; group++) begin
            group_checks[group] = 0;
            group_failures[group] = 0;
        end
        checks = 0;
        failures = 0;
        x8_step = 0;
        x2_step = 0;
        x8_chopped_step = 0;
        x2_chopped_step = 0;

        noise_on = 1;
        void'($value$plusargs("model_noise=%d", noise_on));
        tolerance = noise_on != 0 ? noisy_tolerance : quiet_tolerance;
        hold_tolerance = noise_on != 0 ? noisy_tolerance : quiet_hold_tolerance;
        cm_tolerance = noise_on != 0 ? noisy_tolerance : common_mode_tolerance;

        vdd = supply;
        vss = 0.0;
        vcm = vcm_level;
        drive_input(reset_input);
        gain = 1'b1;
        chop = 1'b0;
        rst_n = 1'b0;

        // start-up in x8, with ready and range rising together on the third edge
        wait_edges(3);
        release_in_phase2();
        wait_edges(12);

        // x8 to x2 and back, the pin moving mid-period
        move_gain_in_phase2(1'b0);
        wait_edges(12);
        move_gain_in_phase2(1'b1);
        wait_edges(6);

        // the pin moving just before and just after an edge, in both directions
        move_gain_near_edge(1'b0, -0.2);
        wait_edges(6);
        move_gain_near_edge(1'b1, 0.2);
        wait_edges(6);
        move_gain_near_edge(1'b0, 0.2);
        wait_edges(6);
        move_gain_near_edge(1'b1, -0.2);
        wait_edges(6);

        // reset in the middle of an x8 conversion, then the same start-up
        assert_reset_in_phase2();
        wait_edges(2);
        release_in_phase2();
        wait_edges(8);

        // chopped mode in x8 from a mid-period move of the pin
        move_chop_in_phase2(1'b1);
        wait_edges(9);

        // x8 to x2 and back while chopped
        move_gain_in_phase2(1'b0);
        wait_edges(9);
        move_gain_in_phase2(1'b1);
        wait_edges(8);

        // chop moving just before and just after an edge, in x8 and in x2
        move_chop_near_edge(1'b0, -0.2);
        wait_edges(6);
        move_chop_near_edge(1'b1, 0.2);
        wait_edges(6);
        move_gain_in_phase2(1'b0);
        wait_edges(6);
        move_chop_near_edge(1'b0, 0.2);
        wait_edges(6);
        move_chop_near_edge(1'b1, -0.2);
        wait_edges(6);

        // the gain pin near an edge while chopped
        move_gain_near_edge(1'b1, -0.2);
        wait_edges(6);
        move_gain_near_edge(1'b0, 0.2);
        wait_edges(7);

        // reset in phase 1 of a crossed conversion, then in phase 2 of one
        assert_reset_in_crossed_phase1();
        wait_edges(2);
        release_in_phase2();
        wait_edges(9);
        assert_reset_in_crossed_phase2();
        wait_edges(2);
        release_in_phase2();
        wait_edges(8);

        report_and_finish();
    end

    initial begin
        #(time_limit);
        $fatal(1, "logic_tb: the sequence did not end within %0.0f ns", time_limit);
    end

endmodule
