// logic_reset_tb: Icarus test (iverilog -g2012) of logic/sdm_logic.sv with the kit's own
// sky130_fd_sc_hd cell models (libs.ref/sky130_fd_sc_hd/verilog: primitives.v, sky130_fd_sc_hd.v,
// as shipped; their specify delays are all 0, so the phases here carry no gaps: this test is about
// unknown values, the Verilator bench about timing).
//
// rst_n is low from time 0 with the clock running; y is unknown (x) until the first p1 rise, as a
// comparator that has not decided yet, then a pseudo-random decision at each p1 rise. Checkpoints:
// a quarter and three quarters of each clock cycle (mid p1 and mid p2, away from every edge):
//   - while rst_n is low, from the second clock cycle on (after the first edges);
//   - after rst_n rises, for the next 24 cycles;
//   - rst_n asserted again inside p1 for 3 cycles, released inside p2, 24 cycles more.
// At each checkpoint every output (p1 p1b p1d p1db p2 p2b p2d p2db rst rstb dout) is checked;
// each one that is x or z counts one. Prints `unknown_outputs = N` and the number of checks,
// and fails the count if fewer checkpoints ran than planned.
`timescale 1ns / 1ps

module logic_reset_tb;
    localparam real T = 156.25;            // 6.4 MHz
    localparam int  N_OUT = 11;

    reg  clk, rst_n, y;
    wire p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, rst, rstb, dout;
    wire [N_OUT-1:0] outs = {p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, rst, rstb, dout};
    string names [N_OUT] = '{"p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db",
                             "rst", "rstb", "dout"};

    sdm_logic dut (.clk(clk), .rst_n(rst_n), .y(y),
                   .p1(p1), .p1b(p1b), .p1d(p1d), .p1db(p1db),
                   .p2(p2), .p2b(p2b), .p2d(p2d), .p2db(p2db),
                   .rst(rst), .rstb(rstb), .dout(dout));

    // clock from time 0
    initial begin
        clk = 1'b0;
        forever #(T / 2) clk = ~clk;
    end

    // y: unknown until the first p1 rise, then a 16-bit LFSR's bit at each p1 rise
    reg [15:0] lfsr = 16'hACE1;
    initial y = 1'bx;
    always @(posedge p1) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        y = lfsr[0];
    end

    int unknown = 0, checks = 0, points = 0, planned = 0;

    task automatic checkpoint(input string when);
        points++;
        for (int i = 0; i < N_OUT; i++) begin
            checks++;
            if (outs[N_OUT-1-i] !== 1'b0 && outs[N_OUT-1-i] !== 1'b1) begin
                unknown++;
                if (unknown <= 10)
                    $display("logic_reset: unknown %s = %b at %.3f ns (%s)", names[i],
                             outs[N_OUT-1-i], $realtime, when);
            end
        end
    endtask

    // n cycles of checkpoints, from a clock rise: at T/4 (mid p1) and 3T/4 (mid p2)
    task automatic check_cycles(input int n, input string when);
        repeat (n) begin
            @(posedge clk);
            #(T / 4) checkpoint(when);
            #(T / 2) checkpoint(when);
            planned += 2;
        end
    endtask

    initial begin
        rst_n = 1'b0;                      // low from time 0
        @(posedge clk);                    // the first edges
        check_cycles(4, "rst_n low from time 0");
        @(posedge clk); #(3 * T / 4) rst_n = 1'b1;   // released inside p2
        check_cycles(24, "after the first release");
        @(posedge clk); #(T / 4) rst_n = 1'b0;       // asserted inside p1
        check_cycles(3, "rst_n low again");
        @(posedge clk); #(3 * T / 4) rst_n = 1'b1;
        check_cycles(24, "after the second release");
        if (points != planned || points == 0) begin
            $display("logic_reset: %0d checkpoints ran, %0d planned", points, planned);
            unknown++;
        end
        $display("logic_reset: sdm_logic with the kit's sky130_fd_sc_hd models, %0d checkpoints of %0d outputs",
                 points, N_OUT);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
