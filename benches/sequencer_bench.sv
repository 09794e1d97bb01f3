`timescale 1ns/1ps

module sequencer_bench;

    // TIMING AND LIMITS
    localparam real CLK_PERIOD = 200.0;         // 5 MHz
    localparam real TCK_PERIOD = 50.0;          // 20 MHz
    localparam real STEP = 4 * CLK_PERIOD;
    localparam real LATENCY_MIN = 3 * CLK_PERIOD;
    localparam real LATENCY_MAX = 6 * CLK_PERIOD;
    localparam real FSEL_LEAD = CLK_PERIOD;     // FSEL moves an edge ahead of the first step from rest
    localparam int  QUIET_CYCLES = 24;
    localparam int  MOVE_CYCLES = 400;
    localparam int  MAX_CYCLES = 100000;
    localparam int  LOG_SIZE = 64;
    localparam int  NAMES_KEPT = 512;

    // MODEL SETTINGS
    // Unequal offsets let ATEST tell the two amplifiers apart.
    localparam real VCM = 0.9;
    localparam real OFFSET1 = 0.004;
    localparam real OFFSET2 = -0.006;
    localparam real ATEST_TOLERANCE = 0.001;

    // FRAME KINDS AND TARGETS
    localparam int VALID = 0, WRONG_KEY = 1, WRONG_PARITY = 2, SEVEN_BITS = 3, NINE_BITS = 4, NO_BITS = 5;
    localparam int FILTER = 0, AMP1 = 1, AMP2 = 2;

    // SEQUENCER AND MODEL
    logic clk = 1'b0, tck = 1'b0, rst_n = 1'b0, tdi = 1'b0, tcs_n = 1'b1;
    wire  hold, fb1, fb2, sel1, sel2, fsel, valid;
    real  vin = VCM, vcm = VCM;
    wire real vout, atest;

    tubscf_seq sequencer (
        .clk(clk), .rst_n(rst_n), .tck(tck), .tdi(tdi), .tcs_n(tcs_n),
        .hold(hold), .fb1(fb1), .fb2(fb2), .sel1(sel1), .sel2(sel2), .fsel(fsel)
    );

    tubscf_model #(.offset1_v(OFFSET1), .offset2_v(OFFSET2)) filter_model (
        .clk(clk), .hold(hold), .fb1(fb1), .fb2(fb2), .sel1(sel1), .sel2(sel2), .fsel(fsel),
        .vin(vin), .vcm(vcm), .vout(vout), .atest(atest), .valid(valid)
    );

    // CLOCKS
    // clk rises 10 ns into every 200 ns and TCK falls on every multiple of 50 ns, so no TCS_N edge
    // ever meets a clk edge.
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #(CLK_PERIOD / 2);
            clk = 1'b0;
            #(CLK_PERIOD / 2);
        end
    end

    always #(TCK_PERIOD / 2) tck = ~tck;

    // CASE BOOKKEEPING
    string case_name = "before the first case";
    bit    case_open = 1'b0;
    bit    case_failed;
    int    case_messages;
    int    cases = 0;
    int    failures = 0;
    string failed_names[0:NAMES_KEPT-1];

    task automatic count_failure(input string name);
        if (failures < NAMES_KEPT)
            failed_names[failures] = name;
        failures++;
    endtask

    // A monitor can fire while no case is open, before the first case or between two. Each such
    // failure counts on its own, since no case would report it.
    task automatic fail(input string message);
        if (case_messages < 6)
            $display("FAIL %s: %s (at %0.0f ns)", case_name, message, $realtime);
        case_messages++;
        if (case_open)
            case_failed = 1'b1;
        else
            count_failure(case_name);
    endtask

    function automatic string state_name(input logic [4:0] code);
        case (code)
            5'b00000: return "filter";
            5'b10000: return "hold";
            5'b11000: return "fb1";
            5'b11010: return "sel1";
            5'b10100: return "fb2";
            5'b10101: return "sel2";
            default:  return $sformatf("%b", code);
        endcase
    endfunction

    // OUTPUT LOG
    // Outputs are read 1 ns after each clk edge. A change is logged with the time of its edge.
    wire [4:0] outputs = {hold, fb1, fb2, sel1, sel2};
    logic [4:0] outputs_seen = 5'b00000;
    int   cycle = 0;
    int   last_change_cycle = 0;
    int   change_count = 0;
    real  change_time [0:LOG_SIZE-1];
    logic [4:0] change_state [0:LOG_SIZE-1];
    bit   reset_since_edge = 1'b0;
    real  last_clk_rise = 0.0;

    always @(negedge rst_n) reset_since_edge = 1'b1;

    function automatic int bits_set(input logic [4:0] bits);
        int count;
        count = 0;
        for (int i = 0; i < 5; i++)
            count += (bits[i] === 1'b1);
        return count;
    endfunction

    always @(posedge clk) begin
        cycle++;
        last_clk_rise = $realtime;
        if (cycle > MAX_CYCLES) begin
            $display("time-out after %0d clk cycles", MAX_CYCLES);
            $fatal(1);
        end
        #1;
        if (outputs !== outputs_seen) begin
            if (^outputs === 1'bx)
                fail($sformatf("unknown output %b", outputs));
            if ((sel1 && !fb1) || (sel2 && !fb2) || ((fb1 || fb2) && !hold) || (fb1 && fb2))
                fail($sformatf("illegal output state %b", outputs));
            if (!reset_since_edge && bits_set(outputs ^ outputs_seen) != 1)
                fail($sformatf("%s to %s in one edge", state_name(outputs_seen), state_name(outputs)));
            if (change_count < LOG_SIZE) begin
                change_time[change_count] = $realtime - 1.0;
                change_state[change_count] = outputs;
            end
            change_count++;
            last_change_cycle = cycle;
            outputs_seen = outputs;
        end
        reset_since_edge = 1'b0;
    end

    // Outputs are registers on clk, so they move only at a clk edge or under reset.
    always @(outputs)
        if (rst_n === 1'b1 && $realtime != last_clk_rise && $realtime > 0.0)
            fail($sformatf("outputs moved to %b away from a clk edge", outputs));

    always @(fsel)
        if (rst_n === 1'b1 && $realtime != last_clk_rise && $realtime > 0.0)
            fail($sformatf("FSEL moved to %b away from a clk edge", fsel));

    // FSEL REFERENCE
    // A valid word sets FSEL at the clk edge that takes its target, whatever the outputs are doing.
    // RST_N clears FSEL and drops a word that has not acted yet. FSEL is compared at every edge.
    logic fsel_expected = 1'b0;
    logic fsel_next = 1'b0;
    real  fsel_due = -1.0;                      // edge of the waiting word, negative for none
    real  latency = 760.0;                      // TCS_N to the first step, measured by the first word
    real  frame_start = 0.0;
    real  last_reset_edge = -1.0;

    always @(rst_n)
        last_reset_edge = $realtime;

    always @(negedge rst_n) begin
        fsel_expected = 1'b0;
        fsel_due = -1.0;
        #1;
        if ($realtime > 1.0 && fsel !== 1'b0)
            fail($sformatf("FSEL %b 1 ns after RST_N fell", fsel));
    end

    always @(posedge clk) begin
        #1;
        if (fsel_due >= 0.0 && fsel_due < $realtime) begin
            fsel_expected = fsel_next;
            fsel_due = -1.0;
        end
        if (fsel !== fsel_expected)
            fail($sformatf("FSEL %b, expected %b", fsel, fsel_expected));
    end

    task automatic check_fsel(input string label, input logic value);
        if (fsel !== value)
            fail($sformatf("%s: FSEL %b, expected %b", label, fsel, value));
    endtask

    // MODEL CHECKS
    // Each clk-low half is judged at the next rising edge: VALID must pulse when HOLD was low for the
    // whole half and stay low when HOLD was high. A half in which HOLD moved (by reset) is skipped.
    real  clk_fall_time = -1.0;
    real  valid_rise_time = -1.0;
    real  hold_change_time = -1.0;
    logic hold_in_half = 1'b0;
    logic [1:0] select_before = 2'b00;

    always @(posedge valid) valid_rise_time = $realtime;
    always @(hold) hold_change_time = $realtime;

    always @(negedge clk) begin
        clk_fall_time = $realtime;
        hold_in_half = hold;
    end

    always @(posedge clk)
        if (cycle > 3 && !(hold_change_time >= clk_fall_time && hold_change_time < $realtime)) begin
            if (hold_in_half && valid_rise_time >= clk_fall_time)
                fail("VALID pulsed while HOLD was high");
            if (!hold_in_half && valid_rise_time < clk_fall_time)
                fail("VALID missing in filter mode");
        end

    // ATEST is judged mid-cycle once the selection has stood for a whole period.
    always @(negedge clk) begin
        if (cycle > 3 && {sel1, sel2} === select_before) begin
            real expected;
            expected = sel1 ? VCM + OFFSET1 : (sel2 ? VCM + OFFSET2 : 0.0);
            if (atest > expected + ATEST_TOLERANCE || atest < expected - ATEST_TOLERANCE)
                fail($sformatf("ATEST %0.4f V in %s, expected %0.4f V", atest, state_name(outputs),
                               expected));
        end
        select_before = {sel1, sel2};
    end

    // SERIAL FRAMES
    real last_rise = -1.0e6;
    int  key_flip = 0;

    function automatic logic [1:0] mode_of(input int target, input bit reserved);
        case (target)
            AMP1:    return 2'b01;
            AMP2:    return 2'b10;
            default: return reserved ? 2'b11 : 2'b00;
        endcase
    endfunction

    // odd parity over all eight bits
    function automatic logic [7:0] word_of(input logic [3:0] key, input logic [1:0] mode, input logic fsel_bit);
        logic [6:0] body;
        body = {key, mode, fsel_bit};
        return {body, ~^body};
    endfunction

    // earliest TCS_N rise 40 ns after a clk edge that leaves room for the frame and the word spacing
    function automatic real next_rise(input int bits);
        real earliest;
        earliest = $realtime + TCK_PERIOD * (bits + 1);
        if (earliest < last_rise + STEP)
            earliest = last_rise + STEP;
        return CLK_PERIOD * $ceil((earliest - 50.0) / CLK_PERIOD) + 50.0;
    endfunction

    // Bits go out MSB first on TCK's falling edges, so TCS_N rises at rise_time.
    task automatic shift_frame(input logic [15:0] bits, input int count, input real rise_time);
        real start;
        start = (count == 0) ? rise_time - 20.0 : rise_time - TCK_PERIOD * count;
        if (start < $realtime || rise_time < last_rise + STEP) begin
            $display("bench error in %s: frame at %0.0f ns cannot be sent", case_name, rise_time);
            $fatal(1);
        end
        #(start - $realtime);
        frame_start = $realtime;
        tcs_n = 1'b0;
        for (int i = count - 1; i >= 0; i--) begin
            tdi = bits[i];
            #(TCK_PERIOD);
        end
        if (count == 0)
            #20.0;
        tcs_n = 1'b1;
        tdi = 1'b0;
        last_rise = $realtime;
    endtask

    // One frame of a kind. Every invalid kind carries a word that would be valid but for its fault,
    // and SEVEN_BITS relies on the previous frame ending in 1 to complete it in the shift register.
    // A valid frame that no reset edge touched sets the FSEL reference.
    task automatic send_frame(input int kind, input logic [1:0] mode, input logic fsel_bit, input real rise_time);
        logic [7:0] word;
        word = word_of(4'b1010, mode, fsel_bit);
        case (kind)
            VALID:        shift_frame({8'h00, word}, 8, rise_time);
            WRONG_KEY: begin
                word = word_of(4'b1010 ^ (4'b0001 << key_flip), mode, fsel_bit);
                key_flip = (key_flip + 1) % 4;
                shift_frame({8'h00, word}, 8, rise_time);
            end
            WRONG_PARITY: shift_frame({8'h00, word ^ 8'h01}, 8, rise_time);
            SEVEN_BITS:   shift_frame({9'h000, word[6:0]}, 7, rise_time);
            NINE_BITS:    shift_frame({7'h01, word}, 9, rise_time);
            default:      shift_frame(16'h0000, 0, rise_time);
        endcase

        if (kind == VALID && rst_n === 1'b1 && last_reset_edge < frame_start) begin
            if (fsel_due >= 0.0) begin
                $display("bench error in %s: a word came before the last one set FSEL", case_name);
                $fatal(1);
            end
            fsel_next = fsel_bit;
            fsel_due = last_rise + latency - FSEL_LEAD;
        end
    endtask

    function automatic string kind_name(input int kind);
        case (kind)
            VALID:        return "valid";
            WRONG_KEY:    return "wrong_key";
            WRONG_PARITY: return "wrong_parity";
            SEVEN_BITS:   return "seven_bits";
            NINE_BITS:    return "nine_bits";
            default:      return "no_bits";
        endcase
    endfunction

    function automatic string suffix(input bit on, input string text);
        if (on)
            return text;
        return "";
    endfunction

    function automatic string fsel_action(input logic value);
        if (value)
            return "set";
        return "cleared";
    endfunction

    function automatic string target_name(input int target);
        case (target)
            AMP1:    return "amp1";
            AMP2:    return "amp2";
            default: return "filter";
        endcase
    endfunction

    // REFERENCE PATH
    // Level 0 is filter mode, 1 is HOLD, 2 adds FBk and 3 adds SELk. A step goes up only towards the
    // amplifier under way, and another amplifier is entered from level 0. A state is held as
    // 4 * level + amplifier.
    int   ref_state;
    logic [4:0] expected_state [0:LOG_SIZE-1];
    int   expected_count;
    real  trigger_time;

    function automatic logic [4:0] code_of(input int state);
        int level, amp;
        level = state / 4;
        amp = state % 4;
        return {level > 0, level >= 2 && amp == AMP1, level >= 2 && amp == AMP2,
                level == 3 && amp == AMP1, level == 3 && amp == AMP2};
    endfunction

    function automatic bit reached(input int state, input int target);
        return target == FILTER ? state / 4 == 0 : state == 4 * 3 + target;
    endfunction

    function automatic int advance(input int state, input int target);
        int level, amp;
        level = state / 4;
        amp = state % 4;
        if (target == FILTER || (level > 0 && amp != target))
            level--;
        else if (level == 0) begin
            amp = target;
            level = 1;
        end else
            level++;
        return 4 * level + amp;
    endfunction

    function automatic int rest_state(input int target);
        return target == FILTER ? AMP1 : 4 * 3 + target;
    endfunction

    function automatic int path_length(input int state, input int target);
        int steps;
        steps = 0;
        while (!reached(state, target)) begin
            state = advance(state, target);
            steps++;
        end
        return steps;
    endfunction

    function automatic logic [4:0] step_code(input int state, input int target, input int index);
        for (int i = 0; i <= index; i++)
            state = advance(state, target);
        return code_of(state);
    endfunction

    task automatic expect_path(input int target, input int steps);
        int taken;
        taken = 0;
        while ((steps < 0 || taken < steps) && !reached(ref_state, target)) begin
            ref_state = advance(ref_state, target);
            expected_state[expected_count] = code_of(ref_state);
            expected_count++;
            taken++;
        end
    endtask

    // SEGMENT CHECK
    task automatic wait_quiet();
        int start;
        start = cycle;
        while (cycle - (last_change_cycle > start ? last_change_cycle : start) < QUIET_CYCLES) begin
            if (cycle - start > MOVE_CYCLES) begin
                fail("outputs never settled");
                return;
            end
            @(posedge clk);
        end
    endtask

    task automatic wait_changes(input int count);
        int start;
        start = cycle;
        wait (change_count >= count || cycle - start > MOVE_CYCLES);
        #2;
    endtask

    task automatic clear_log();
        change_count = 0;
        expected_count = 0;
        outputs_seen = outputs;
    endtask

    // The logged states must equal the reference path, every step must follow the last by exactly
    // four clk periods, and the first must follow its word within the synchroniser's latency.
    task automatic check_segment(input string label);
        wait_quiet();
        if (change_count != expected_count)
            fail($sformatf("%s: %0d steps, expected %0d", label, change_count, expected_count));
        for (int i = 0; i < change_count && i < expected_count && i < LOG_SIZE; i++) begin
            if (change_state[i] !== expected_state[i])
                fail($sformatf("%s: step %0d is %s, expected %s", label, i + 1,
                               state_name(change_state[i]), state_name(expected_state[i])));
            if (i > 0 && change_time[i] - change_time[i - 1] != STEP)
                fail($sformatf("%s: step %0d came %0.0f ns after the last", label, i + 1,
                               change_time[i] - change_time[i - 1]));
        end
        if (change_count > 0 && expected_count > 0 &&
            (change_time[0] - trigger_time < LATENCY_MIN || change_time[0] - trigger_time > LATENCY_MAX))
            fail($sformatf("%s: first step %0.0f ns after its word", label, change_time[0] - trigger_time));
        clear_log();
    endtask

    // CASES
    task automatic begin_case(input string name);
        case_name = name;
        case_open = 1'b1;
        case_failed = 1'b0;
        case_messages = 0;
        tcs_n = 1'b1;
        tdi = 1'b0;
        @(posedge clk);
        #50;
        rst_n = 1'b0;
        #1;
        if (outputs !== 5'b00000)
            fail($sformatf("outputs %b under reset", outputs));
        #(2 * CLK_PERIOD);
        rst_n = 1'b1;
        @(posedge clk);
        #2;
        clear_log();
        ref_state = rest_state(FILTER);
    endtask

    task automatic end_case();
        wait_quiet();
        if (change_count != 0)
            fail($sformatf("%0d unexpected steps at the end", change_count));
        cases++;
        if (case_failed)
            count_failure(case_name);
        case_open = 1'b0;
        case_messages = 0;
        case_name = $sformatf("after %s", case_name);
    endtask

    // valid word at the next aligned time, starting a path from rest
    task automatic command(input int target, input bit reserved, input logic fsel_bit);
        real rise_time;
        rise_time = next_rise(8);
        send_frame(VALID, mode_of(target, reserved), fsel_bit, rise_time);
        trigger_time = rise_time;
        expect_path(target, -1);
    endtask

    // rest that a sequence starts from
    task automatic setup_rest(input int setup, input logic fsel_bit);
        if (setup != FILTER) begin
            command(setup, 1'b0, fsel_bit);
            check_segment("setup");
        end
    endtask

    // The frame arrives 40 ns after the path enters step index, so a redirect is due at the end of
    // that step. The trigger word of a SEVEN_BITS case ends in a parity bit of 1, which the seven
    // bits then shift up into the key.
    task automatic arrival_case(input string sequence_name, input int setup, input int trigger,
                                input int index, input int kind, input int target, input bit reserved);
        real  rise_time;
        logic fsel_bit;

        begin_case($sformatf("%s_step%0d_%s_%s_%s%s", sequence_name, index + 1,
                             state_name(step_code(rest_state(setup), trigger, index)),
                             kind_name(kind), target_name(target), suffix(reserved, "_reserved")));
        setup_rest(setup, 1'b0);

        fsel_bit = (kind == SEVEN_BITS) && trigger != FILTER;
        rise_time = next_rise(8);
        send_frame(VALID, mode_of(trigger, 1'b0), fsel_bit, rise_time);
        trigger_time = rise_time;
        expect_path(trigger, index + 1);

        if (index == 0) begin
            send_frame(kind, mode_of(target, reserved), 1'b0, trigger_time + latency + 40.0);
        end else begin
            wait_changes(index);
            if (change_count == index)
                send_frame(kind, mode_of(target, reserved), 1'b0, change_time[index - 1] + STEP + 40.0);
            else
                fail($sformatf("step %0d never came", index));
        end

        expect_path(kind == VALID ? target : trigger, -1);
        check_segment("path");
        end_case();
    endtask

    // RST_N falls 250 ns into step index, while clk is high, and must clear every output at once.
    task automatic reset_in_step_case(input string sequence_name, input int setup, input int trigger,
                                      input int index);
        begin_case($sformatf("reset_in_%s_step%0d_%s", sequence_name, index + 1,
                             state_name(step_code(rest_state(setup), trigger, index))));
        setup_rest(setup, 1'b0);

        command(trigger, 1'b0, 1'b0);
        wait_changes(index + 1);
        if (change_count != index + 1) begin
            fail($sformatf("step %0d never came", index + 1));
        end else begin
            for (int i = 0; i <= index; i++)
                if (change_state[i] !== expected_state[i])
                    fail($sformatf("step %0d is %s, expected %s", i + 1, state_name(change_state[i]),
                                   state_name(expected_state[i])));
            #(change_time[index] + 250.0 - $realtime);
            rst_n = 1'b0;
            #1;
            if (outputs !== 5'b00000)
                fail($sformatf("outputs %b 1 ns after RST_N fell", outputs));
            #299;
            rst_n = 1'b1;
        end
        @(posedge clk);
        #2;
        if (outputs !== 5'b00000)
            fail($sformatf("outputs %b after reset", outputs));
        clear_log();
        ref_state = rest_state(FILTER);
        check_segment("after reset");

        command(AMP2, 1'b0, 1'b0);
        check_segment("next word");
        end_case();
    endtask

    // A word for the target under way arrives 40 ns into step index and flips FSEL, which must not
    // move the path. The setup and trigger words carry the opposite FSEL.
    task automatic fsel_in_step_case(input string sequence_name, input int setup, input int trigger,
                                     input int index, input logic fsel_bit);
        real rise_time;

        begin_case($sformatf("fsel_%s_step%0d_%s_%s", sequence_name, index + 1,
                             state_name(step_code(rest_state(setup), trigger, index)),
                             fsel_action(fsel_bit)));
        setup_rest(setup, !fsel_bit);

        rise_time = next_rise(8);
        send_frame(VALID, mode_of(trigger, 1'b0), !fsel_bit, rise_time);
        trigger_time = rise_time;
        expect_path(trigger, -1);

        if (index == 0) begin
            send_frame(VALID, mode_of(trigger, 1'b0), fsel_bit, trigger_time + latency + 40.0);
        end else begin
            wait_changes(index);
            if (change_count == index)
                send_frame(VALID, mode_of(trigger, 1'b0), fsel_bit, change_time[index - 1] + STEP + 40.0);
            else
                fail($sformatf("step %0d never came", index));
        end

        check_segment("path");
        check_fsel("after the path", fsel_bit);
        end_case();
    endtask

    // ALL CASES
    int    others [0:1];
    int    sequence_setup [0:5];
    int    sequence_trigger [0:5];
    string sequence_names [0:5];

    initial begin
        sequence_names[0] = "entry_amp1";       sequence_setup[0] = FILTER; sequence_trigger[0] = AMP1;
        sequence_names[1] = "entry_amp2";       sequence_setup[1] = FILTER; sequence_trigger[1] = AMP2;
        sequence_names[2] = "exit_amp1";        sequence_setup[2] = AMP1;   sequence_trigger[2] = FILTER;
        sequence_names[3] = "exit_amp2";        sequence_setup[3] = AMP2;   sequence_trigger[3] = FILTER;
        sequence_names[4] = "change_amp1_amp2"; sequence_setup[4] = AMP1;   sequence_trigger[4] = AMP2;
        sequence_names[5] = "change_amp2_amp1"; sequence_setup[5] = AMP2;   sequence_trigger[5] = AMP1;

        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;

        // RESET STATE AND LATENCY
        begin_case("reset_state");
        repeat (10) @(posedge clk);
        if (outputs !== 5'b00000)
            fail($sformatf("outputs %b after reset", outputs));
        end_case();

        // The first word measures the latency from TCS_N to the first step, which later cases use to
        // land a word in the first step of a path.
        begin_case("first_word_amp1");
        command(AMP1, 1'b0, 1'b0);
        wait_quiet();
        if (change_count > 0 && change_time[0] - trigger_time >= LATENCY_MIN &&
            change_time[0] - trigger_time <= LATENCY_MAX)
            latency = change_time[0] - trigger_time;
        check_segment("entry");
        end_case();
        $display("latency from TCS_N to the first step: %0.0f ns", latency);

        // EVERY MODE FROM RESET
        for (int target = FILTER; target <= AMP2; target++)
            for (int fsel_bit = 0; fsel_bit < 2; fsel_bit++)
                for (int reserved = 0; reserved < 2; reserved++)
                    if (target == FILTER || !reserved) begin
                        begin_case($sformatf("mode_%s%s%s", target_name(target),
                                             suffix(reserved, "_reserved"), suffix(fsel_bit, "_fsel")));
                        command(target, reserved, fsel_bit);
                        check_segment("entry");
                        command(FILTER, fsel_bit, 1'b0);
                        check_segment("exit");
                        end_case();
                    end

        // INVALID WORDS AT REST
        // The setup word ends in a parity bit of 1 for the SEVEN_BITS frame. A valid word for the
        // same target follows, to show that the port still works.
        for (int rest = FILTER; rest <= AMP2; rest++)
            for (int kind = WRONG_KEY; kind <= NO_BITS; kind++) begin
                int target;
                target = (rest == AMP1) ? AMP2 : AMP1;
                begin_case($sformatf("rest_%s_%s_%s", target_name(rest), kind_name(kind), target_name(target)));
                command(rest, 1'b0, rest != FILTER);
                check_segment("setup");
                send_frame(kind, mode_of(target, 1'b0), 1'b0, next_rise(9));
                check_segment("invalid word");
                command(target, 1'b0, 1'b0);
                check_segment("valid word");
                end_case();
            end

        // RESET BETWEEN A WORD AND ITS ACTION
        for (int delay = 40; delay < 760; delay += 200) begin
            begin_case($sformatf("reset_%0dns_after_word", delay));
            send_frame(VALID, mode_of(AMP1, 1'b0), 1'b0, next_rise(8));
            #(delay);
            rst_n = 1'b0;
            #100;
            rst_n = 1'b1;
            check_segment("after reset");
            command(AMP2, 1'b0, 1'b0);
            check_segment("next word");
            end_case();
        end

        begin_case("reset_after_word_then_no_bits");
        send_frame(VALID, mode_of(AMP1, 1'b0), 1'b0, next_rise(8));
        #240;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        send_frame(NO_BITS, 2'b00, 1'b0, next_rise(0));
        check_segment("no bits");
        end_case();

        // RST_N pulses after the fourth bit, so only four bits are counted when TCS_N rises.
        begin_case("reset_within_frame");
        begin : within_frame
            real rise_time;
            rise_time = next_rise(8);
            fork
                send_frame(VALID, mode_of(AMP1, 1'b0), 1'b0, rise_time);
                begin
                    #(rise_time - 4 * TCK_PERIOD - 10.0 - $realtime);
                    rst_n = 1'b0;
                    #20;
                    rst_n = 1'b1;
                end
            join
        end
        check_segment("rest of frame");
        command(AMP1, 1'b0, 1'b0);
        check_segment("next word");
        end_case();

        // RESET IN EVERY STEP
        for (int route = 0; route < 6; route++)
            for (int index = 0;
                 index < path_length(rest_state(sequence_setup[route]), sequence_trigger[route]);
                 index++)
                reset_in_step_case(sequence_names[route], sequence_setup[route],
                                   sequence_trigger[route], index);

        // WORDS FOUR CLK PERIODS APART
        begin_case("spacing_amp1_then_amp2");
        send_frame(VALID, mode_of(AMP1, 1'b0), 1'b0, next_rise(8));
        trigger_time = last_rise;
        expect_path(AMP1, 1);
        send_frame(VALID, mode_of(AMP2, 1'b0), 1'b0, trigger_time + STEP);
        expect_path(AMP2, -1);
        check_segment("both words");
        end_case();

        begin_case("spacing_wrong_parity_then_amp2");
        send_frame(WRONG_PARITY, mode_of(AMP1, 1'b0), 1'b0, next_rise(8));
        command(AMP2, 1'b0, 1'b0);
        check_segment("both words");
        end_case();

        begin_case("spacing_amp2_then_wrong_key");
        command(AMP2, 1'b0, 1'b0);
        send_frame(WRONG_KEY, mode_of(AMP1, 1'b0), 1'b0, trigger_time + STEP);
        check_segment("both words");
        end_case();

        begin_case("spacing_amp1_amp2_filter");
        send_frame(VALID, mode_of(AMP1, 1'b0), 1'b0, next_rise(8));
        trigger_time = last_rise;
        expect_path(AMP1, 1);
        send_frame(VALID, mode_of(AMP2, 1'b0), 1'b0, trigger_time + STEP);
        expect_path(AMP2, 1);
        send_frame(VALID, mode_of(FILTER, 1'b0), 1'b0, trigger_time + 2 * STEP);
        expect_path(FILTER, -1);
        check_segment("three words");
        end_case();

        // A VALID AND AN INVALID WORD IN EVERY STEP
        // Valid words go to both other targets. The invalid kinds alternate between them.
        for (int route = 0; route < 6; route++) begin
            others[0] = (sequence_trigger[route] + 1) % 3;
            others[1] = (sequence_trigger[route] + 2) % 3;
            for (int index = 0;
                 index < path_length(rest_state(sequence_setup[route]), sequence_trigger[route]);
                 index++) begin
                for (int k = 0; k < 2; k++)
                    arrival_case(sequence_names[route], sequence_setup[route], sequence_trigger[route],
                                 index, VALID, others[k], others[k] == FILTER && index % 2 == 1);
                for (int kind = WRONG_KEY; kind <= NO_BITS; kind++)
                    arrival_case(sequence_names[route], sequence_setup[route], sequence_trigger[route],
                                 index, kind, others[(kind + index) % 2], 1'b0);
            end
        end

        // FSEL IN EACH MODE
        // Words for the present target flip FSEL and must start no step. Mode 11 is filter mode too.
        begin_case("fsel_filter");
        send_frame(VALID, mode_of(FILTER, 1'b0), 1'b1, next_rise(8));
        check_segment("set");
        check_fsel("set", 1'b1);
        send_frame(VALID, mode_of(FILTER, 1'b1), 1'b0, next_rise(8));
        check_segment("cleared in mode 11");
        check_fsel("cleared in mode 11", 1'b0);
        send_frame(VALID, mode_of(FILTER, 1'b1), 1'b1, next_rise(8));
        check_segment("set in mode 11");
        check_fsel("set in mode 11", 1'b1);
        send_frame(VALID, mode_of(FILTER, 1'b0), 1'b0, next_rise(8));
        check_segment("cleared");
        check_fsel("cleared", 1'b0);
        end_case();

        for (int target = AMP1; target <= AMP2; target++) begin
            begin_case($sformatf("fsel_%s", target_name(target)));
            command(target, 1'b0, 1'b0);
            check_segment("entry");
            send_frame(VALID, mode_of(target, 1'b0), 1'b1, next_rise(8));
            check_segment("set");
            check_fsel("set", 1'b1);
            send_frame(VALID, mode_of(target, 1'b0), 1'b0, next_rise(8));
            check_segment("cleared");
            check_fsel("cleared", 1'b0);
            send_frame(VALID, mode_of(target, 1'b0), 1'b1, next_rise(8));
            check_segment("set again");
            check_fsel("set again", 1'b1);
            command(FILTER, 1'b0, 1'b0);
            check_segment("exit");
            check_fsel("cleared by the exit word", 1'b0);
            end_case();
        end

        // FSEL IN EVERY STEP
        for (int route = 0; route < 6; route++)
            for (int index = 0;
                 index < path_length(rest_state(sequence_setup[route]), sequence_trigger[route]);
                 index++)
                for (int fsel_bit = 1; fsel_bit >= 0; fsel_bit--)
                    fsel_in_step_case(sequence_names[route], sequence_setup[route], sequence_trigger[route],
                                      index, fsel_bit);

        // FSEL AND INVALID WORDS
        // Each invalid word would flip FSEL and nothing else if it were valid. The valid word after it
        // shows that the port still works. A SEVEN_BITS frame needs a frame ending in 1 before it,
        // which a one-bit frame supplies where the setup word ends in 0.
        for (int rest = FILTER; rest <= AMP2; rest++)
            for (int fsel_before = 0; fsel_before < 2; fsel_before++)
                for (int kind = WRONG_KEY; kind <= NINE_BITS; kind++) begin
                    logic [7:0] setup_word;
                    setup_word = word_of(4'b1010, mode_of(rest, 1'b0), fsel_before);
                    begin_case($sformatf("fsel_rest_%s_%s_%s", target_name(rest), kind_name(kind),
                                         fsel_action(!fsel_before)));
                    command(rest, 1'b0, fsel_before);
                    check_segment("setup");
                    if (kind == SEVEN_BITS && !setup_word[0]) begin
                        shift_frame(16'h0001, 1, next_rise(1));
                        check_segment("one-bit frame");
                    end
                    send_frame(kind, mode_of(rest, 1'b0), !fsel_before, next_rise(9));
                    check_segment("invalid word");
                    check_fsel("invalid word", fsel_before);
                    send_frame(VALID, mode_of(rest, 1'b0), !fsel_before, next_rise(8));
                    check_segment("valid word");
                    check_fsel("valid word", !fsel_before);
                    end_case();
                end

        // FSEL AND RST_N
        // FSEL is high and a word that keeps it high is on its way when RST_N pulses. FSEL must fall
        // with RST_N and stay low, whether or not the word had acted.
        for (int delay = 40; delay < 760; delay += 200) begin
            begin_case($sformatf("fsel_reset_%0dns_after_word", delay));
            send_frame(VALID, mode_of(FILTER, 1'b0), 1'b1, next_rise(8));
            check_segment("set");
            send_frame(VALID, mode_of(AMP1, 1'b0), 1'b1, next_rise(8));
            #(delay);
            rst_n = 1'b0;
            #100;
            rst_n = 1'b1;
            check_segment("after reset");
            check_fsel("after reset", 1'b0);
            command(AMP2, 1'b0, 1'b1);
            check_segment("next word");
            check_fsel("next word", 1'b1);
            end_case();
        end

        for (int target = AMP1; target <= AMP2; target++) begin
            begin_case($sformatf("fsel_reset_in_%s", target_name(target)));
            command(target, 1'b0, 1'b1);
            check_segment("entry");
            check_fsel("entry", 1'b1);
            @(posedge clk);
            #50;
            rst_n = 1'b0;
            #1;
            if (outputs !== 5'b00000 || fsel !== 1'b0)
                fail($sformatf("outputs %b and FSEL %b 1 ns after RST_N fell", outputs, fsel));
            #299;
            rst_n = 1'b1;
            clear_log();
            ref_state = rest_state(FILTER);
            check_segment("after reset");
            check_fsel("after reset", 1'b0);
            end_case();
        end

        // SUMMARY
        if (failures > 0) begin
            $display("failed cases, and checks that failed outside a case:");
            for (int i = 0; i < failures && i < NAMES_KEPT; i++)
                $display("  %s", failed_names[i]);
        end
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
