// cic: sinc3 decimation by 4 of one bitstream (Hogenauer form, differential delay 1).
module cic (
    input  logic              clk,        // 6.4 MHz: the integrators, dout sampled on its rise
    input  logic              clk_word,   // gated word clock: once every four cycles, at clk's fall
    input  logic              take,       // high in the cycle whose fall clocks a word
    input  logic              rst_n,      // synchronised: asserted at once, released on clk's rise
    input  logic              din,        // bitstream: 1 = +1, 0 = -1
    output logic signed [7:0] word        // -64 .. +64 LSB for -1 .. +1 FS
);
    // Every register is 2 + 3 log2(4) = 8 bits and wraps: the combs take the wrapped sums apart
    // exactly, because a word never leaves -64 .. +64.
    logic signed [7:0] acc1, acc2, acc3;        // integrators
    logic signed [7:0] dly1, dly2, dly3;        // comb delays
    logic signed [7:0] comb_in, diff1, diff2, diff3;

    // INTEGRATORS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
        end else begin
            acc1 <= acc1 + (din ? 8'sd1 : -8'sd1);
            acc2 <= acc2 + acc1;
            acc3 <= acc3 + acc2;
        end

    // COMBS
    // They load at clk's fall, half a cycle after acc3 has moved, so no hold path crosses the
    // gated clock's insertion delay. acc3 reaches them only in the cycle that clocks a word,
    // so the subtractors stay still in the other three.
    assign comb_in = take ? acc3 : 8'sd0;
    assign diff1 = comb_in - dly1;
    assign diff2 = diff1 - dly2;
    assign diff3 = diff2 - dly3;

    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n) begin
            dly1 <= '0;
            dly2 <= '0;
            dly3 <= '0;
            word <= '0;
        end else begin
            dly1 <= comb_in;
            dly2 <= diff1;
            dly3 <= diff2;
            word <= diff3;
        end
endmodule
