`timescale 1ns/1ps

module sequencer_reset;

    logic clk, rst_n, tck, tdi, tcs_n;          // unknown until driven
    wire  hold, fb1, fb2, sel1, sel2, fsel;
    wire  [5:0] outputs = {hold, fb1, fb2, sel1, sel2, fsel};
    logic [5:0] unknown = 6'b000000;            // outputs seen X or Z after reset

    tubscf_seq sequencer (
        .clk(clk), .rst_n(rst_n), .tck(tck), .tdi(tdi), .tcs_n(tcs_n),
        .hold(hold), .fb1(fb1), .fb2(fb2), .sel1(sel1), .sel2(sel2), .fsel(fsel)
    );

    // Bits go out MSB first on TCK's falling edges while clk runs at 5 MHz.
    task automatic word_and_wait(input logic [7:0] word);
        fork
            begin
                tcs_n = 1'b0;
                for (int i = 7; i >= 0; i--) begin
                    tdi = word[i];
                    #25 tck = 1'b1;
                    #25 tck = 1'b0;
                end
                tcs_n = 1'b1;
                tdi = 1'b0;
            end
            repeat (20) begin
                #50 clk = 1'b1;
                #100 clk = 1'b0;
                #50;
            end
        join
    endtask

    task automatic check(input string when);
        for (int i = 0; i < 6; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        $display("%s: hold fb1 fb2 sel1 sel2 fsel %b", when, outputs);
    endtask

    initial begin
        #100;
        $display("before reset: hold fb1 fb2 sel1 sel2 fsel %b", outputs);

        // RESET WITH EVERY OTHER INPUT UNKNOWN
        rst_n = 1'b0;
        #1;
        check("reset asserted, no clock");

        // CLOCKS UNDER RESET
        // The serial inputs toggle with unknown data, so every flop sees edges while RST_N is low.
        repeat (10) begin
            clk = 1'b1;
            tck = 1'b1;
            tcs_n = 1'b0;
            #25;
            tck = 1'b0;
            #25;
            tck = 1'b1;
            tcs_n = 1'b1;
            #25;
            tck = 1'b0;
            #25;
            clk = 1'b0;
            #100;
        end
        check("reset asserted, clocks running");

        // RELEASE WITH IDLE INPUTS
        tcs_n = 1'b1;
        tdi = 1'b0;
        tck = 1'b0;
        #50;
        rst_n = 1'b1;
        repeat (20) begin
            #50 clk = 1'b1;
            #100 clk = 1'b0;
            #50;
        end
        check("reset released, 20 clk cycles");

        // WORDS AFTER RESET
        // A register that reset left unknown shows on the outputs once a word moves the sequencer.
        word_and_wait(8'b1010_01_0_0);
        check("amplifier 1 word, 20 clk cycles");
        word_and_wait(8'b1010_00_0_1);
        check("filter word, 20 clk cycles");
        word_and_wait(8'b1010_00_1_0);
        check("filter word with FSEL, 20 clk cycles");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
