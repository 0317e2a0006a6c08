// cic_gate_tb: the routed decimator pair replayed against the RTL bench's trace in Icarus.
`timescale 1ns / 1ps

module cic_gate_tb;
    localparam real T        = 156.25;  // 6.4 MHz, first rise at T / 2
    localparam real T_RSTN   = 40.0;    // after the previous rise, as in cic_tb
    localparam real T_DOUT   = 83.0;
    localparam real T_SAMPLE = 1.0;     // before each rise
    localparam int  N_PRINT  = 10;

    reg clk, rst_n, dout_i, dout_q;
    wire valid;
    wire signed [7:0] word_i, word_q;

    cic_iq dut (.clk(clk), .rst_n(rst_n), .dout_i(dout_i), .dout_q(dout_q),
                .word_i(word_i), .word_q(word_q), .valid(valid));

    // TRACE
    int trace_rst_n [$], trace_dout_i [$], trace_dout_q [$];
    int trace_valid [$], trace_word_i [$], trace_word_q [$];

    task automatic read_trace(input string path);
        int fd, fields, line = 0;
        int r, di, dq, v, wi, wq;
        string text;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cic_gate_tb: can't read %s", path);
        while ($fgets(text, fd)) begin
            line++;
            fields = $sscanf(text, "%d %d %d %d %d %d", r, di, dq, v, wi, wq);
            if (fields != 6) $fatal(1, "cic_gate_tb: %s line %0d unparsed: %s", path, line, text);
            trace_rst_n.push_back(r);
            trace_dout_i.push_back(di);
            trace_dout_q.push_back(dq);
            trace_valid.push_back(v);
            trace_word_i.push_back(wi);
            trace_word_q.push_back(wq);
        end
        $fclose(fd);
        if (line == 0) $fatal(1, "cic_gate_tb: %s is empty", path);
    endtask

    // CLOCK
    initial begin
        clk = 1'b0;
        forever #(T / 2) clk = ~clk;
    end

    // REPLAY
    // Line k holds the values just before rise k: rst_n and the douts are applied T_RSTN and
    // T_DOUT after rise k - 1 (at time 0 for the first line), the outputs compared T_SAMPLE
    // before rise k.
    int compared = 0, mismatches = 0;

    task automatic wait_until(input real t);
        #(t - $realtime);
    endtask

    task automatic compare(input int k);
        bit bad;
        compared++;
        // Icarus 13 gives 1 for $isunknown of a concatenation of nets, so x and z bits are found
        // by the reduction instead.
        bad = (^{valid, word_i, word_q}) === 1'bx
              || int'(valid) != trace_valid[k]
              || int'(word_i) != trace_word_i[k]
              || int'(word_q) != trace_word_q[k];
        if (bad) begin
            mismatches++;
            if (mismatches <= N_PRINT)
                $display("cic_gate_tb: rise %0d at %.3f ns: valid %b words %0d %0d, trace %0d %0d %0d",
                         k, $realtime + T_SAMPLE, valid, word_i, word_q,
                         trace_valid[k], trace_word_i[k], trace_word_q[k]);
        end
    endtask

    initial begin
        string path, vcd_path;
        int vcd_from, vcd_cycles;
        real rise;
        vcd_cycles = 0;
        if (!$value$plusargs("trace=%s", path)) $fatal(1, "cic_gate_tb: no +trace=FILE");
        read_trace(path);
        if ($value$plusargs("vcd=%s", vcd_path)) begin
            if (!$value$plusargs("vcd_from=%d", vcd_from) || !$value$plusargs("vcd_cycles=%d", vcd_cycles))
                $fatal(1, "cic_gate_tb: +vcd needs +vcd_from=K +vcd_cycles=N");
            $dumpfile(vcd_path);
        end

        rst_n <= (trace_rst_n[0] != 0);
        dout_i <= (trace_dout_i[0] != 0);
        dout_q <= (trace_dout_q[0] != 0);
        for (int k = 0; k < trace_valid.size(); k++) begin
            rise = T / 2 + k * T;
            if (k > 0) begin
                wait_until(rise - T + T_RSTN);
                rst_n = (trace_rst_n[k] != 0);
                wait_until(rise - T + T_DOUT);
                dout_i = (trace_dout_i[k] != 0);
                dout_q = (trace_dout_q[k] != 0);
            end
            wait_until(rise - T_SAMPLE);
            compare(k);
            // activity for the power estimate: the routed pair over a window of the trace
            if (vcd_cycles > 0 && k == vcd_from) $dumpvars(0, dut);
            if (vcd_cycles > 0 && k == vcd_from + vcd_cycles) $dumpoff;
        end

        $display("cycles_compared = %0d", compared);
        $display("gate_mismatches = %0d", mismatches);
        $finish;
    end
endmodule
