// cic_tb: self-checking Verilator bench of the decimator pair around two loop models.
`timescale 1ns / 1ps

// the checker keeps its running sums and counts in blocking assignments
/* verilator lint_off BLKSEQ */
// and reads the resets, which are asynchronous in the decimators and the models, at clk's rise
/* verilator lint_off SYNCASYNCNET */
module cic_tb;
    localparam real T      = 156.25;  // 6.4 MHz
    localparam real T_DOUT = 83.0;    // dout moves this long after clk's rise (Phi2's rise: 82.5 ns
                                      // at tt in the phases bench)
    localparam real T_RSTN = 40.0;    // rst_n moves this long after clk's rise
    localparam int  N_PRINT = 5;      // failures printed of each kind
    localparam int  H [10] = '{1, 3, 6, 10, 12, 12, 10, 6, 3, 1};   // sinc3 by 4
    localparam int  N_SINE = 65536;
    localparam int  N_SHORT = 4096;
    localparam int  N_RUN = 320;      // equal decisions of a directed run (the short first
                                      // integrator of the design review wraps after 64)
    localparam int  N_MAX = N_SINE + 64;
    localparam real TWO_PI = 6.283185307179586;

    // ---- the decimators and the models
    logic clk, rst_n, dout_i, dout_q, valid;
    logic signed [7:0] word_i, word_q;

    cic_iq dut (.clk(clk), .rst_n(rst_n), .dout_i(dout_i), .dout_q(dout_q),
                .word_i(word_i), .word_q(word_q), .valid(valid));

    logic mclk, mrst, yi, yq;
    real  xi, xq;

    sdm_model model_i (.clk(mclk), .rst(mrst), .x(xi), .y(yi));
    sdm_model model_q (.clk(mclk), .rst(mrst), .x(xq), .y(yq));

    // the models decide at clk's rise delayed by T_DOUT, as dout's register does
    always @(clk) mclk <= #(T_DOUT) clk;

    logic from_model, bit_i, bit_q;
    assign dout_i = from_model ? yi : bit_i;
    assign dout_q = from_model ? yq : bit_q;

    // ---- failure bookkeeping
    typedef enum logic [1:0] {F_WORD, F_VALID, F_REG, F_COV} kind_t;
    localparam int N_KINDS = 4;
    int fails [N_KINDS] = '{default: 0};
    string kind_name [N_KINDS] = '{"words", "valid", "registers", "coverage"};
    string rec_name = "start";
    int rec_fails;                      // word failures of the current record

    task automatic fail(input kind_t k, input string what);
        fails[k]++;
        if (fails[k] <= N_PRINT)
            $display("cic_tb: FAIL %s at %.3f ns (%s): %s", kind_name[k], $realtime, rec_name, what);
    endtask

    // ---- clock
    initial begin
        clk = 1'b0;
        forever #(T / 2) clk = ~clk;
    end

    // ---- checker
    // At every clk rise, from the values just before it: both words against the direct
    // convolution of the decisions integrated so far with H (0 before the first), the newest
    // being the one integrated four rises earlier; valid high exactly at the 5th, 9th, 13th ...
    // integrating rise; every integrator against its running sum modulo 2^8. The first
    // integrating rise is the third clk rise after rst_n rises (two synchroniser flops).
    int count;                          // clk rises since rst_n rose, 0 under reset
    int xh_i [], xh_q [];               // decisions integrated, as +1 / -1, from index 1
    int s1_i, s2_i, s3_i, s1_q, s2_q, s3_q;   // the integrators' running sums
    int words_checked, words_rec, full_pos_i, full_neg_i, full_pos_q, full_neg_q;
    int fd_bits, fd_words, fd_trace;
    bit dumping;
    int dumped;

    function automatic int wrap8(input int v);
        return ((v + 128) & 255) - 128;
    endfunction

    function automatic int conv(ref int xh [], input int last);
        int acc = 0;
        for (int k = 0; k < 10; k++)
            if (last - k >= 1) acc += H[k] * xh[last - k];
        return acc;
    endfunction

    initial begin
        xh_i = new[N_MAX + 1];
        xh_q = new[N_MAX + 1];
        count = 0;
        words_checked = 0;
        full_pos_i = 0;
        full_neg_i = 0;
        full_pos_q = 0;
        full_neg_q = 0;
        dumping = 1'b0;
        dumped = 0;
    end

    always @(posedge clk) begin
        int e, nw, exp_i, exp_q;
        bit exp_valid;
        if (fd_trace != 0)
            $fwrite(fd_trace, "%0d %0d %0d %0d %0d %0d\n", rst_n, dout_i, dout_q, valid, word_i, word_q);
        if (!rst_n) begin
            count = 0;
            s1_i = 0; s2_i = 0; s3_i = 0;
            s1_q = 0; s2_q = 0; s3_q = 0;
            if (valid !== 1'b0) fail(F_VALID, "valid is not low under reset");
            if (word_i !== 8'sd0 || word_q !== 8'sd0)
                fail(F_WORD, $sformatf("words %0d %0d under reset, not 0", word_i, word_q));
        end else begin
            count++;
            e = count - 2;              // the rise that integrates decision e (e >= 1)

            // outputs: state after rise e - 1
            exp_valid = (e >= 5) && (e % 4 == 1);
            if (valid !== exp_valid)
                fail(F_VALID, $sformatf("valid %b at integrating rise %0d, %b expected", valid, e, exp_valid));
            nw = e - 1 - ((e - 1 - 3) % 4 + 4) % 4;   // last word rise (3, 7, 11 ...) before e
            exp_i = (nw >= 3) ? conv(xh_i, nw - 2) : 0;
            exp_q = (nw >= 3) ? conv(xh_q, nw - 2) : 0;
            if (word_i !== 8'(exp_i) || word_q !== 8'(exp_q)) begin
                fail(F_WORD, $sformatf("rise %0d: words %0d %0d, %0d %0d expected", e, word_i, word_q, exp_i, exp_q));
                rec_fails++;
            end
            if (exp_valid) begin
                words_checked++;
                words_rec++;
                if (exp_i == 64) full_pos_i++;
                if (exp_i == -64) full_neg_i++;
                if (exp_q == 64) full_pos_q++;
                if (exp_q == -64) full_neg_q++;
                if (dumping && fd_words != 0 && dumped < N_SINE / 4) begin
                    $fwrite(fd_words, "%0d %0d\n", word_i, word_q);
                    dumped++;
                end
            end

            // registers: state after rise e - 1
            if (e >= 1) begin
                if (int'(dut.chan_i.acc1) != wrap8(s1_i) || int'(dut.chan_i.acc2) != wrap8(s2_i)
                    || int'(dut.chan_i.acc3) != wrap8(s3_i) || int'(dut.chan_q.acc1) != wrap8(s1_q)
                    || int'(dut.chan_q.acc2) != wrap8(s2_q) || int'(dut.chan_q.acc3) != wrap8(s3_q))
                    fail(F_REG, $sformatf("rise %0d: I %0d %0d %0d, Q %0d %0d %0d; sums %0d %0d %0d, %0d %0d %0d",
                                          e, dut.chan_i.acc1, dut.chan_i.acc2, dut.chan_i.acc3,
                                          dut.chan_q.acc1, dut.chan_q.acc2, dut.chan_q.acc3,
                                          wrap8(s1_i), wrap8(s2_i), wrap8(s3_i),
                                          wrap8(s1_q), wrap8(s2_q), wrap8(s3_q)));

                // this rise integrates decision e
                if (e > N_MAX) $fatal(1, "cic_tb: record longer than %0d decisions", N_MAX);
                xh_i[e] = (dout_i === 1'b1) ? 1 : -1;
                xh_q[e] = (dout_q === 1'b1) ? 1 : -1;
                if (dout_i !== 1'b0 && dout_i !== 1'b1 || dout_q !== 1'b0 && dout_q !== 1'b1)
                    $fatal(1, "cic_tb: dout unknown at integrating rise %0d", e);
                if (dumping && fd_bits != 0 && e <= N_SINE) $fwrite(fd_bits, "%0d %0d\n", dout_i, dout_q);
                s3_i = wrap8(s3_i + s2_i); s2_i = wrap8(s2_i + s1_i); s1_i = wrap8(s1_i + xh_i[e]);
                s3_q = wrap8(s3_q + s2_q); s2_q = wrap8(s2_q + s1_q); s1_q = wrap8(s1_q + xh_q[e]);
            end
        end
    end

    // ---- stimulus
    // Records, each from a reset of the decimators and the models: a -2.5 dBFS tone on both
    // channels (Q a quarter period behind), DC at +0.5 and -0.37 FS, an overload (a 1.4 FS tone
    // on I, -1.2 FS on Q) whose runs of equal decisions wrap every register, and directed runs
    // of the bench's own bits: 320 equal decisions from reset and after one opposite bit, after
    // 0 to 3 alternating bits, so that a run starts at every decimation phase.
    real amp_i, amp_q, ph_q, dc_q;
    int  bin_i, n_rec;
    bit  sine_i, sine_q;
    int  step;

    // the models' inputs change at clk's rise, well before they are taken
    always @(posedge clk) begin
        if (mrst) step = 0;
        else step++;
        xi = sine_i ? amp_i * $sin(TWO_PI * bin_i * step / n_rec) : amp_i;
        xq = sine_q ? amp_q * $sin(TWO_PI * bin_i * step / n_rec + ph_q) : dc_q;
    end

    // both resets asserted for three cycles, then released between edges
    task automatic reset_all(input string name, input bit models);
        @(posedge clk);
        #(T_RSTN);
        if (rec_name != "start" && words_rec == 0)
            fail(F_COV, $sformatf("record %s checked no word", rec_name));
        rec_name = name;
        rec_fails = 0;
        words_rec = 0;
        rst_n = 1'b0;
        mrst = 1'b1;
        from_model = models;
        repeat (3) @(posedge clk);
        #(T_RSTN);
        rst_n = 1'b1;
        mrst = 1'b0;
    endtask

    task automatic run_models(input string name, input int n, input bit si, input real ai,
                              input int bin, input bit sq, input real aq, input real dq);
        sine_i = si; amp_i = ai; bin_i = bin; n_rec = n;
        sine_q = sq; amp_q = aq; ph_q = -TWO_PI / 4.0; dc_q = dq;
        reset_all(name, 1'b1);
        repeat (n + 16) @(posedge clk);
    endtask

    // a bit on both channels, I the pattern and Q its complement, set where dout would move
    task automatic put(input bit b);
        @(posedge clk);
        #(T_DOUT);
        bit_i = b;
        bit_q = !b;
    endtask

    task automatic directed(input int lead, input bit v, input bit opposite);
        string name = $sformatf("directed: %0d alternating bits, %s%s", lead, v ? "ones" : "zeros",
                                opposite ? " after one opposite bit" : " from reset");
        reset_all(name, 1'b0);
        put(v);                         // taken while the synchroniser still holds the counter
        for (int k = 0; k < lead; k++) put((k % 2 == 0) ? v : !v);
        if (opposite) put(!v);
        for (int k = 0; k < N_RUN; k++) put(v);
        repeat (16) put(v);
        if (rec_fails != 0)
            $display("cic_tb: %s: %0d wrong words", name, rec_fails);
    endtask

    // +bits and +words: the tone record's integrated decisions and its words, for their SNDR.
    // +trace: at every clk rise the values just before it, rst_n dout_i dout_q valid word_i
    // word_q (rst_n set 40 ns and the douts 83 ns after the previous rise, rst_n low from 0).
    initial begin
        string path;
        fd_bits = 0;
        fd_words = 0;
        fd_trace = 0;
        if ($value$plusargs("bits=%s", path)) begin
            fd_bits = $fopen(path, "w");
            if (fd_bits == 0) $fatal(1, "cic_tb: can't write %s", path);
        end
        if ($value$plusargs("words=%s", path)) begin
            fd_words = $fopen(path, "w");
            if (fd_words == 0) $fatal(1, "cic_tb: can't write %s", path);
        end
        if ($value$plusargs("trace=%s", path)) begin
            fd_trace = $fopen(path, "w");
            if (fd_trace == 0) $fatal(1, "cic_tb: can't write %s", path);
        end
        rst_n = 1'b0;
        mrst = 1'b1;
        from_model = 1'b0;
        bit_i = 1'b0;
        bit_q = 1'b1;
        sine_i = 1'b0; sine_q = 1'b0; amp_i = 0.0; amp_q = 0.0; dc_q = 0.0; bin_i = 1; n_rec = 1;
        ph_q = 0.0;

        dumping = 1'b1;
        run_models("sine", N_SINE, 1'b1, $pow(10.0, -2.5 / 20.0), 331, 1'b1, $pow(10.0, -2.5 / 20.0), 0.0);
        dumping = 1'b0;
        if (fd_words != 0 && dumped != N_SINE / 4)
            fail(F_COV, $sformatf("sine record gave %0d words, %0d expected", dumped, N_SINE / 4));
        run_models("dc", N_SHORT, 1'b0, 0.5, 1, 1'b0, 0.0, -0.37);
        run_models("overload", N_SHORT, 1'b1, 1.4, 5, 1'b0, 0.0, -1.2);
        for (int lead = 0; lead < 4; lead++)
            for (int v = 1; v >= 0; v--)
                for (int opposite = 0; opposite < 2; opposite++)
                    directed(lead, v[0], opposite[0]);
        reset_all("end", 1'b0);

        if (words_checked < (N_SINE + 2 * N_SHORT + 16 * N_RUN) / 4)
            fail(F_COV, $sformatf("%0d words checked", words_checked));
        if (full_pos_i == 0 || full_neg_i == 0 || full_pos_q == 0 || full_neg_q == 0)
            fail(F_COV, $sformatf("full-scale words: I +%0d -%0d, Q +%0d -%0d",
                                  full_pos_i, full_neg_i, full_pos_q, full_neg_q));
        if (fd_bits != 0) $fclose(fd_bits);
        if (fd_words != 0) $fclose(fd_words);
        if (fd_trace != 0) $fclose(fd_trace);
        $display("cic_tb: words checked %0d; failures: words %0d, valid %0d, registers %0d, coverage %0d",
                 words_checked, fails[F_WORD], fails[F_VALID], fails[F_REG], fails[F_COV]);
        $display("failures = %0d", fails[F_WORD] + fails[F_VALID] + fails[F_REG] + fails[F_COV]);
        $finish;
    end
endmodule
