// logic_reset_tb: Icarus test of sdm_logic's reset with the kit's own sky130_fd_sc_hd models.
`timescale 1ns / 1ps

module logic_reset_tb;
    localparam real T = 156.25;            // 6.4 MHz
    localparam int  HOLD = 2;              // cycles with the clock held low
    localparam int  N_OUT = 12;
    localparam int  PLANNED = 2 * HOLD + 2 * (4 + 24 + 3 + 24);

    reg  clk, rst_n, y;
    wire p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, rst, rstb, dout, pc;
    wire [N_OUT-1:0] outs = {p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, rst, rstb, dout, pc};
    string names [N_OUT] = '{"p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db",
                             "rst", "rstb", "dout", "pc"};

    sdm_logic dut (.clk(clk), .rst_n(rst_n), .y(y),
                   .p1(p1), .p1b(p1b), .p1d(p1d), .p1db(p1db),
                   .p2(p2), .p2b(p2b), .p2d(p2d), .p2db(p2db),
                   .rst(rst), .rstb(rstb), .dout(dout), .pc(pc));

    // CLOCK
    // The clock is held low for the first HOLD cycles, so at their checkpoints only the two
    // flops' resets can make rst, rstb and dout known.
    initial begin
        clk <= 1'b0;                       // nonblocking, as rst_n below
        #(HOLD * T);
        forever begin
            clk = 1'b1; #(T / 2);
            clk = 1'b0; #(T / 2);
        end
    end

    // COMPARATOR DECISION
    // y is unknown until the first p1 rise, then a 16-bit LFSR's bit at each p1 rise.
    reg [15:0] lfsr = 16'hACE1;
    initial y = 1'bx;
    always @(posedge p1) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        y = lfsr[0];
    end

    // CHECKS
    // The models' delays are all 0, so at every checkpoint p1 = p1d = pc = clk and p2 = p2d = !clk,
    // each complement their inverse. rst = held and rstb = !held. dout must equal dout_want, or
    // only be known when dout_want is x. Each output that is x or z, or known but not the value
    // expected, counts one in unknown_outputs.
    int unknown = 0, wrong = 0, checks = 0, points = 0;
    logic last_dout;

    task automatic checkpoint(input logic held, input logic dout_want, input string when);
        logic [N_OUT-1:0] want;
        logic out, expected;
        want = {clk, !clk, clk, !clk, !clk, clk, !clk, clk, held, !held, dout_want, clk};
        points++;
        for (int i = 0; i < N_OUT; i++) begin
            out = outs[N_OUT-1-i];
            expected = want[N_OUT-1-i];
            checks++;
            if (out !== 1'b0 && out !== 1'b1)
                unknown++;
            else if (expected === 1'bx || out === expected)
                continue;
            else
                wrong++;
            if (unknown + wrong <= 10)
                $display("logic_reset: %s = %b, expected %b, at %.3f ns (%s)", names[i], out,
                         expected, $realtime, when);
        end
    endtask

    // mid p1 and mid p2 of n clock cycles, the integrators held
    task automatic held_cycles(input int n, input string when);
        repeat (n) begin
            @(posedge clk);
            #(T / 4) checkpoint(1'b1, 1'b0, when);
            #(T / 2) checkpoint(1'b1, 1'b0, when);
        end
    endtask

    // n cycles after a release inside p2: q is set at the next p1 fall, and from then on dout
    // takes y at each p2 start and holds it through p1.
    // The first p2 start after the release is skipped for dout because g1b and g2 rise in the
    // same time step with zero delays, so its flop sees q in a race.
    task automatic released_cycles(input int n, input string when);
        @(posedge clk);
        #(T / 4) checkpoint(1'b1, 1'b0, when);
        #(T / 2) checkpoint(1'b0, 1'bx, when);
        last_dout = dout;
        repeat (n - 1) begin
            @(posedge clk);
            #(T / 4) checkpoint(1'b0, last_dout, when);
            #(T / 2) checkpoint(1'b0, y, when);
            last_dout = dout;
        end
    endtask

    // SEQUENCE
    // rst_n and clk leave x at time 0 through nonblocking assignments, so both flops are
    // already waiting on their edges when they do.
    initial begin
        rst_n <= 1'b0;

        #(T / 4) checkpoint(1'b1, 1'b0, "clock held, rst_n low");
        repeat (2 * HOLD - 1) #(T / 2) checkpoint(1'b1, 1'b0, "clock held, rst_n low");

        held_cycles(4, "clock running, rst_n low");
        @(posedge clk); #(3 * T / 4) rst_n = 1'b1;
        released_cycles(24, "after the first release");

        @(posedge clk); #(T / 4) rst_n = 1'b0;
        held_cycles(3, "rst_n low again");
        @(posedge clk); #(3 * T / 4) rst_n = 1'b1;
        released_cycles(24, "after the second release");

        // a checkpoint count off the plan counts one unknown output
        if (points != PLANNED) begin
            $display("logic_reset: %0d checkpoints ran, %0d planned", points, PLANNED);
            unknown++;
        end

        $display("logic_reset: %0d checkpoints of %0d outputs, %0d unknown, %0d known but wrong",
                 points, N_OUT, unknown, wrong);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown + wrong);
        $finish;
    end
endmodule
