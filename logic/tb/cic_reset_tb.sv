// cic_reset_tb: Icarus reset test of the decimator pair with the kit's cell models.
`timescale 1ns / 1ps

module cic_reset_tb;
    localparam real T = 156.25;

    logic clk, rst_n, dout_i, dout_q;
    wire  valid;
    wire  [7:0] word_i, word_q;
    int   unknown, checks;

    cic_iq dut (.clk(clk), .rst_n(rst_n), .dout_i(dout_i), .dout_q(dout_q),
                .word_i(word_i), .word_q(word_q), .valid(valid));

    // unknown counts every check that reads x or z, or a known value other than the expected
    task automatic check_reset(input string where);
        checks++;
        if (valid !== 1'b0) begin
            unknown++;
            $display("cic_reset_tb: %s at %.1f ns: valid = %b under reset", where, $realtime, valid);
        end
        if (word_i !== 8'd0 || word_q !== 8'd0) begin
            unknown++;
            $display("cic_reset_tb: %s at %.1f ns: words %b %b under reset", where, $realtime, word_i, word_q);
        end
    endtask

    task automatic check_known(input string where, input bit want_valid);
        checks++;
        if (valid !== want_valid) begin
            unknown++;
            $display("cic_reset_tb: %s at %.1f ns: valid = %b, %b expected", where, $realtime, valid, want_valid);
        end
        if ((^word_i) === 1'bx || (^word_q) === 1'bx) begin
            unknown++;
            $display("cic_reset_tb: %s at %.1f ns: words %b %b", where, $realtime, word_i, word_q);
        end
    endtask

    // from 1 ns before a rise (clk low): read the outputs, then a whole cycle with dout moving
    // 83 ns after the rise, as the modulator's register moves it. The cth rise is the (c + 1)th
    // after rst_n rose; the third is the first integrating one, so valid is read high before
    // rises 7, 11, 15 ...
    task automatic run_checked(input int n, input string where);
        for (int c = 0; c < n; c++) begin
            check_known(where, (c + 1) >= 7 && ((c + 1) - 7) % 4 == 0);
            #1.0 clk = 1'b1;
            #(T / 2) clk = 1'b0;
            #(83.0 - T / 2);
            dout_i = (c % 3) != 0;
            dout_q = (c % 2) == 0;
            #(T - 83.0 - 1.0);
        end
    endtask

    initial begin
        unknown = 0;
        checks = 0;
        clk = 1'b0;
        rst_n = 1'b0;
        dout_i = 1'b1;
        dout_q = 1'b0;

        // rst_n low from time 0 with the clock held, so that only the reset can make the
        // outputs known: first low, then high
        #5.0 check_reset("clk held low");
        #495.0 check_reset("clk held low");
        clk = 1'b1;
        #100.0 check_reset("clk held high");
        clk = 1'b0;
        #100.0 check_reset("clk held low again");

        // released with the clock held: nothing moves
        rst_n = 1'b1;
        #100.0 check_reset("released, clk held");
        #100.0 check_reset("released, clk held");

        // the clock runs: outputs known, valid on its rises
        run_checked(60, "running");

        // asserted while the words move, 40 ns after a rise
        #1.0 clk = 1'b1;
        #40.0 rst_n = 1'b0;
        #5.0 check_reset("asserted while running");
        #(T / 2 - 45.0) clk = 1'b0;
        for (int c = 0; c < 6; c++) begin
            #(T / 2 - 1.0) check_reset("held while running");
            #1.0 clk = 1'b1;
            #(T / 2) clk = 1'b0;
        end

        // released between edges, and run again
        #40.0 rst_n = 1'b1;
        #(T / 2 - 40.0 - 1.0);
        run_checked(40, "running after the second release");

        if (checks < 100) begin
            unknown++;
            $display("cic_reset_tb: only %0d checks", checks);
        end
        $display("cic_reset_tb: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
