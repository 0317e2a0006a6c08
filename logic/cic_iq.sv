// cic_iq: the I and Q decimators, taken on the same clock and flagged by one valid pulse.
module cic_iq (
    input  logic              clk,      // 6.4 MHz, the modulators' clock
    input  logic              rst_n,    // active low, asynchronous
    input  logic              dout_i,   // bitstreams, registered by the modulators on Phi2's rise
    input  logic              dout_q,
    output logic signed [7:0] word_i,   // 1.6 MS/s, two's complement
    output logic signed [7:0] word_q,
    output logic              valid     // high for the one clk cycle before the words are read
);
    logic sync1, run_n;
    logic [1:0] phase;
    logic take;
    logic clk_n, clk_word;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync1 <= 1'b0;
            run_n <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run_n <= sync1;
        end

    // DECIMATION COUNTER
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) phase <= '0;
        else        phase <= phase + 2'd1;

    assign take = (phase == 2'd3);

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) valid <= 1'b0;
        else        valid <= take;

    // WORD CLOCK
    // clk inverted and gated by the kit's latch-based clock gate, so it pulses at the fall of
    // every fourth cycle without a glitch: the combs and words clock at 1.6 MHz.
    sky130_fd_sc_hd__clkinv_1 xck (.A(clk), .Y(clk_n));
    sky130_fd_sc_hd__dlclkp_1 xcg (.CLK(clk_n), .GATE(take), .GCLK(clk_word));

    // CHANNELS
    cic chan_i (.clk(clk), .clk_word(clk_word), .take(take), .rst_n(run_n), .din(dout_i), .word(word_i));
    cic chan_q (.clk(clk), .clk_word(clk_word), .take(take), .rst_n(run_n), .din(dout_q), .word(word_q));
endmodule
