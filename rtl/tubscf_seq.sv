// Test-mode sequencer of tubscf, loaded by a serial word.
`timescale 1ns/1ps

module tubscf_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic tck,
    input  logic tdi,
    input  logic tcs_n,
    output logic hold,
    output logic fb1,
    output logic fb2,
    output logic sel1,
    output logic sel2,
    output logic fsel
);

    localparam logic [3:0] KEY = 4'b1010;
    localparam logic [1:0] DWELL = 2'd3;     // next step on the fourth clk edge

    // SERIAL PORT, TCK DOMAIN

    // TCS_N never clears the bit counter, so STA sees TCS_N in this domain only as an enable.
    // Nothing happens at TCS_N's falling edge. At its rising edge the capture flops read the count,
    // which last moved on the word's final TCK edge, and frame_mark is set unequal to bit_mark. The
    // first TCK edge of the next word sees the marks differ, restarts the count at one and copies
    // frame_mark, so a TCS_N pulse with no bits finds the marks unequal. frame_mark needs no
    // synchroniser because it moves only at TCS_N's rise and is read only while TCS_N is low.
    logic [7:0] shift;
    logic [3:0] bit_count;                  // saturates at 9
    logic       bit_mark;
    logic       frame_mark;

    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            shift     <= '0;
            bit_count <= '0;
            bit_mark  <= 1'b0;
        end else if (!tcs_n) begin
            shift    <= {shift[6:0], tdi};
            bit_mark <= frame_mark;
            if (bit_mark != frame_mark)
                bit_count <= 4'd1;
            else if (bit_count != 4'd9)
                bit_count <= bit_count + 4'd1;
        end
    end

    // HOLD REGISTER, TCS_N RISING EDGE

    logic [7:0] word;
    logic       eight_bits;
    logic       capture_toggle;

    always_ff @(posedge tcs_n or negedge rst_n) begin
        if (!rst_n) begin
            word           <= '0;
            eight_bits     <= 1'b0;
            frame_mark     <= 1'b0;
            capture_toggle <= 1'b0;
        end else begin
            word           <= shift;
            eight_bits     <= (bit_mark == frame_mark) && (bit_count == 4'd8);
            frame_mark     <= !bit_mark;
            capture_toggle <= !capture_toggle;
        end
    end

    // TOGGLE SYNCHRONISER, CLK DOMAIN

    // word and eight_bits are read without synchronisers. They settle at TCS_N's rise and are
    // read two to three clk periods later, while the next word is at least four periods away.
    logic sync_first, sync_second, sync_last;
    logic word_event;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            sync_last   <= 1'b0;
        end else begin
            sync_first  <= capture_toggle;
            sync_second <= sync_first;
            sync_last   <= sync_second;
        end
    end

    assign word_event = sync_second != sync_last;

    // WORD CHECK AND TARGET

    logic word_valid;
    logic target_on, target_amp2;           // off is filter mode

    assign word_valid = eight_bits && (word[7:4] == KEY) && (^word);

    // FSEL is loaded with the target in every state, also during a step. It moves one clk period
    // before the first step that the same word starts from rest.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target_on   <= 1'b0;
            target_amp2 <= 1'b0;
            fsel        <= 1'b0;
        end else if (word_event && word_valid) begin
            target_on   <= word[3] ^ word[2];
            target_amp2 <= word[3];
            fsel        <= word[1];
        end
    end

    // STEP SEQUENCER

    // level 0 is filter mode, 1 raises HOLD, 2 adds FBk and 3 adds SELk. amp2 names the
    // amplifier of the entry under way and changes only at level 0. No clk-domain register
    // moves until a word arrives, so the release of RST_N needs no synchroniser.
    logic [1:0] level, next_level;
    logic       amp2, next_amp2;
    logic [1:0] dwell;
    logic       step;

    always_comb begin
        next_level = level;
        next_amp2  = amp2;
        if (!target_on || (level != 2'd0 && amp2 != target_amp2)) begin
            if (level != 2'd0)
                next_level = level - 2'd1;
        end else if (level == 2'd0) begin
            next_level = 2'd1;
            next_amp2  = target_amp2;
        end else if (level != 2'd3) begin
            next_level = level + 2'd1;
        end
    end

    assign step = (dwell == 2'd0) && (next_level != level);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level <= 2'd0;
            amp2  <= 1'b0;
            dwell <= 2'd0;
            hold  <= 1'b0;
            fb1   <= 1'b0;
            fb2   <= 1'b0;
            sel1  <= 1'b0;
            sel2  <= 1'b0;
        end else if (step) begin
            level <= next_level;
            amp2  <= next_amp2;
            dwell <= DWELL;
            hold  <= next_level != 2'd0;
            fb1   <= next_level >= 2'd2 && !next_amp2;
            fb2   <= next_level >= 2'd2 && next_amp2;
            sel1  <= next_level == 2'd3 && !next_amp2;
            sel2  <= next_level == 2'd3 && next_amp2;
        end else if (dwell != 2'd0) begin
            dwell <= dwell - 2'd1;
        end
    end

endmodule
