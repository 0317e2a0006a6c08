// model_tb: top for runs of sdm_model (model/sdm_model.sv). It makes the input itself, drives the
// model with a clock and writes the decisions, one a line (1 = +1, 0 = -1), to +out=FILE.
//
//   +params=FILE          the model's parameter file (read by sdm_model)
//   +out=FILE             decisions, records one after the other
//   +n=N                  decisions a record (y[0] = +1, the reset state, is the first)
//   +dc=X                 DC input of X (units of FS), or a sine:
//   +amp_dbfs=A +bin=K [+phase=P]   x[i] = 10^(A/20) sin(2 pi K i / N + P)  (P in radians), or
//   +xfile=FILE           x[i] from FILE, one number a line, at least N lines (a transistor
//                         record's own input samples)
//   +records=M            M records in one run, record j with phase P + 2 pi j / M (a sine) or
//                         the same DC; each starts from reset (the phase-averaged sweep runs its
//                         phases as one run, to keep start-up small)
//   +seed=S               replaces the parameter file's noise seed (read by sdm_model)
//   +trace=FILE           also writes the state each decision is made from: `y v1 v2` a line
// Each record: rst high for two clocks, released between edges; decision i is read and x[i] is
// set between edges i-1 and i, so the decisions are sdm/loop.py's y[0], y[1], ... for x[0], x[1], ...
module model_tb;
    logic clk;
    logic rst;
    real  x;
    logic y;

    sdm_model dut (.clk(clk), .rst(rst), .x(x), .y(y));

    initial begin
        clk = 1'b0;
        forever #1 clk = ~clk;
    end

    initial begin
        string out;
        string trace;
        int n, records, k, fd, ft;
        real dc, amp_dbfs, phase, amp, ph;
        real xs[$];
        string xfile;
        bit is_dc, is_file;
        localparam real TWO_PI = 6.283185307179586;   // the double nearest 2 pi (= 2 * numpy.pi)
        rst = 1'b1;
        x = 0.0;
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: no +out=FILE");
        if (!$value$plusargs("n=%d", n) || n < 1) $fatal(1, "model_tb: no +n=N (N >= 1)");
        if (!$value$plusargs("records=%d", records)) records = 1;
        if (records < 1) $fatal(1, "model_tb: +records must be >= 1");
        is_dc = $value$plusargs("dc=%f", dc);
        is_file = $value$plusargs("xfile=%s", xfile);
        if (is_file) begin
            int fx, got;
            real v;
            fx = $fopen(xfile, "r");
            if (fx == 0) $fatal(1, "model_tb: can't read %s", xfile);
            while (!$feof(fx)) begin
                got = $fscanf(fx, "%f", v);
                if (got == 1) xs.push_back(v);
                else if (!$feof(fx)) $fatal(1, "model_tb: %s: not a number after %0d values", xfile, xs.size());
            end
            $fclose(fx);
            if (xs.size() < n) $fatal(1, "model_tb: %s holds %0d inputs, %0d needed", xfile, xs.size(), n);
        end
        if (!is_dc && !is_file) begin
            if (!$value$plusargs("amp_dbfs=%f", amp_dbfs) || !$value$plusargs("bin=%d", k))
                $fatal(1, "model_tb: give +dc=X or +amp_dbfs=A +bin=K");
            if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
            amp = $pow(10.0, amp_dbfs / 20.0);
        end
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "model_tb: can't write %s", out);
        ft = 0;
        if ($value$plusargs("trace=%s", trace)) begin
            ft = $fopen(trace, "w");
            if (ft == 0) $fatal(1, "model_tb: can't write %s", trace);
        end
        for (int r = 0; r < records; r++) begin
            ph = phase + TWO_PI * r / records;
            rst = 1'b1;
            repeat (2) @(negedge clk);
            rst = 1'b0;
            for (int i = 0; i < n; i++) begin
                x = is_file ? xs[i] : (is_dc ? dc : amp * $sin(TWO_PI * k * i / n + ph));
                $fwrite(fd, "%0d\n", y);
                if (ft != 0) $fwrite(ft, "%0d %.17e %.17e\n", y, dut.v1, dut.v2);
                @(negedge clk);
            end
        end
        $fclose(fd);
        if (ft != 0) $fclose(ft);
        $finish;
    end
endmodule
