// logic_tb: self-checking Verilator bench of the logic block (logic/sdm_logic.sv) around the loop
// model (model/sdm_model.sv). The generator's hd cells are the timed stand-ins of
// logic/tb/hd_cells_sim.sv (the kit's typical Liberty delays); the release and dout flops are the
// RTL's always_ff. The model is clocked by pc (its comparator decides on pc's rise, in the gap
// before p1) and reset by the logic's rst; its y is the logic's y input and its x a slow sine. Its
// parameters come from the file given by +params=FILE (the ideal loop,
// tests/cases/model_ideal.params, in the bench).
//
// rst_n is asserted and released at different points of the clock: inside p1, inside p2, inside
// each gap, just before p1's fall, within the release flop's recovery/removal window, at a clock
// edge; once for less than a clock; once released and asserted again before the release. Each
// release is followed by some tens of converting cycles, and a long run ends the bench.
//
// Failures counted (each failed check once; the first few of each kind are printed with time):
//   phase order   p1, p1d, p2, p2d rise in turn, once each every clock cycle (p1 and p1d rise
//                 together, in either order; likewise p2 and p2d)
//   non-overlap   p2 and p2b start only after p1 and p1d (and p1b, p1db) have ended, p1 and p1b
//                 only after p2 and p2d (and p2b, p2db); p1 ends before p1d, p2 before p2d, and
//                 likewise their complements
//   complements   p1b, p1db, p2b, p2db, rstb are the inverse of p1, p1d, p2, p2d, rst except
//                 within W_CMP of an edge of either
//   release       rst falls only at a p1 fall (within W_REL), the first after rst_n rises (or the
//                 next, when rst_n rose within T_AMB of that first fall: the flop's recovery
//                 window, where either outcome is right), never while rst_n is low; it does fall there
//   reset set     rst rises within W_SET of rst_n's fall, and at no other time
//   dout          W_DOUT after each p2 rise with rst low, dout equals the decision that the model
//                 made at this cycle's pc rise (its y, read at p1's fall); dout changes only within
//                 W_DOUT of a p2 rise, or clears when rst_n falls
//   dout reset    dout is 0 at each p2 rise while rst is high, and never rises while rst is high
//   comparator clock  pc rises once every clock cycle, after p2d has fallen and at least T_LEAD
//                 before p1 rises, falls within W_PC of p1's fall, and is low when rst falls
//   coverage      fewer releases, cycles, dout checks or model decisions of both signs than the
//                 stimulus makes: a bench that checked too little fails
// It prints `failures = N` only when the run reached its end; a $fatal (the model's parameter file,
// a stalled stimulus) ends it without that line, with a non-zero exit.
`timescale 1ns / 1ps

// a checker: its processes record times and counts as events come, in blocking assignments
/* verilator lint_off BLKSEQ */
// and it watches edges of every signal, some in the same process as others' levels
/* verilator lint_off SYNCASYNCNET */
module logic_tb;
    localparam real T      = 156.25;  // 6.4 MHz clock
    localparam real W_CMP  = 0.5;     // a complement may lag its phase this long (a third of the
                                      // least gap, 1.5 ns: it never overlaps the other phase)
    localparam real W_REL  = 1.0;     // rst falls this close to p1's fall (well inside the gap)
    localparam real W_SET  = 1.0;     // rst rises this soon after rst_n falls
    localparam real T_AMB  = 1.0;     // rst_n rising this close to a p1 fall may release there
                                      // or at the next (the tt Liberty's recovery-to-removal
                                      // window of dfrtp_1 is about 0.5 ns at these slews, plus
                                      // the g1b to p1 inverter)
    localparam real W_DOUT = 0.5;     // dout settles this soon after p2 rises (it is loaded on
                                      // g2's rise, one inverter pair before p2)
    localparam real W_PC   = 0.5;     // pc falls this close to p1's fall (as W_CMP, well inside
                                      // the gap that follows)
    localparam real T_LEAD = 1.0;     // pc rises at least this long before p1: the comparator's
                                      // slowest decision, 0.90 ns, is over before Phi1 switches
    localparam int  N_PRINT = 5;      // failures printed of each kind
    localparam int  N_END  = 300;     // converting cycles of the final run

    // ---- the logic and the model
    logic clk, rst_n, y;
    logic p1, p1b, p1d, p1db, p2, p2b, p2d, p2db, rst, rstb, dout, pc;
    real  x;

    sdm_logic dut (.clk(clk), .rst_n(rst_n), .y(y),
                   .p1(p1), .p1b(p1b), .p1d(p1d), .p1db(p1db),
                   .p2(p2), .p2b(p2b), .p2d(p2d), .p2db(p2db),
                   .rst(rst), .rstb(rstb), .dout(dout), .pc(pc));

    sdm_model model (.clk(pc), .rst(rst), .x(x), .y(y));

    // ---- failure bookkeeping
    typedef enum logic [3:0] {F_ORDER, F_NOV, F_CMP, F_REL, F_SET, F_DOUT, F_DRST, F_PC, F_COV} kind_t;
    localparam int N_KINDS = 9;
    int fails [N_KINDS] = '{default: 0};
    string kind_name [N_KINDS] = '{"phase order", "non-overlap", "complements", "release",
                                   "reset set", "dout", "dout reset", "comparator clock", "coverage"};

    task automatic fail(input kind_t k, input string what);
        fails[k]++;
        if (fails[k] <= N_PRINT)
            $display("logic_tb: FAIL %s at %.3f ns: %s", kind_name[k], $realtime, what);
    endtask

    // ---- clock and input: x a slow sine (0.6 FS, 211 cycles a period), changed at clk's rise,
    //      away from pc's rise where the model takes it
    int ncyc_all;
    initial begin
        clk = 1'b0;
        x = 0.0;
        ncyc_all = 0;
        forever begin
            #(T / 2) clk = 1'b1;
            ncyc_all++;
            x = 0.6 * $sin(6.283185307179586 * ncyc_all / 211.0);
            #(T / 2) clk = 1'b0;
        end
    end

    // ---- phase order and non-overlap. Armed at the second clock rise; counts of rises since.
    bit armed;
    int ncyc, n1, n1d, n2, n2d, npc;
    real t_p1f, t_p1df, t_p2f, t_p2df, gap_12, gap_21;
    initial begin
        armed = 1'b0;
        ncyc = 0;
        n1 = 0;
        n1d = 0;
        n2 = 0;
        n2d = 0;
        npc = 0;
        gap_12 = 1.0e9;
        gap_21 = 1.0e9;
        t_p1f = -1.0e9;
        t_p1df = -1.0e9;
        t_p2f = -1.0e9;
        t_p2df = -1.0e9;
    end

    always @(posedge clk) begin
        if (armed) begin
            ncyc++;
            if (n1 != ncyc || n1d != ncyc || n2 != ncyc || n2d != ncyc)
                fail(F_ORDER, $sformatf("cycle %0d: rises p1 %0d p1d %0d p2 %0d p2d %0d, not one each",
                                        ncyc, n1, n1d, n2, n2d));
            if (npc != ncyc)
                fail(F_PC, $sformatf("cycle %0d: %0d rises of pc", ncyc, npc));
        end else if (ncyc_all >= 2) armed = 1'b1;
    end

    always @(posedge p1) if (armed) begin
        n1++;
        if (n1 != n2 + 1 || n2d != n2 || !(n1d == n1 || n1d == n1 - 1))
            fail(F_ORDER, "p1 rose out of turn");
        if (p2 || p2d || !p2b || !p2db || !(t_p2df < $realtime))
            fail(F_NOV, "p1 rose before p2, p2d (and their complements) ended");
        if (t_p2df > -1.0e8 && $realtime - t_p2df < gap_21) gap_21 = $realtime - t_p2df;
    end
    always @(posedge p1d) if (armed) begin
        n1d++;
        if (n1d != n2 + 1 || !(n1 == n1d || n1 == n1d - 1)) fail(F_ORDER, "p1d rose out of turn");
        if (p2 || p2d || !p2b || !p2db || !(t_p2df < $realtime))
            fail(F_NOV, "p1d rose before p2, p2d (and their complements) ended");
    end
    always @(posedge p2) if (armed) begin
        n2++;
        if (n2 != n1 || n1d != n1 || !(n2d == n2 || n2d == n2 - 1)) fail(F_ORDER, "p2 rose out of turn");
        if (p1 || p1d || !p1b || !p1db || !(t_p1df < $realtime))
            fail(F_NOV, "p2 rose before p1, p1d (and their complements) ended");
        if (t_p1df > -1.0e8 && $realtime - t_p1df < gap_12) gap_12 = $realtime - t_p1df;
    end
    always @(posedge p2d) if (armed) begin
        n2d++;
        if (n2d != n1 || n1d != n1 || !(n2 == n2d || n2 == n2d - 1)) fail(F_ORDER, "p2d rose out of turn");
        if (p1 || p1d || !p1b || !p1db || !(t_p1df < $realtime))
            fail(F_NOV, "p2d rose before p1, p1d (and their complements) ended");
    end
    always @(negedge p1b) if (armed && (p2 || p2d || !p2b || !p2db))
        fail(F_NOV, "p1b fell while p2, p2d (or a complement) was on");
    always @(negedge p1db) if (armed && (p2 || p2d || !p2b || !p2db))
        fail(F_NOV, "p1db fell while p2, p2d (or a complement) was on");
    always @(negedge p2b) if (armed && (p1 || p1d || !p1b || !p1db))
        fail(F_NOV, "p2b fell while p1, p1d (or a complement) was on");
    always @(negedge p2db) if (armed && (p1 || p1d || !p1b || !p1db))
        fail(F_NOV, "p2db fell while p1, p1d (or a complement) was on");

    always @(negedge p1) t_p1f = $realtime;
    always @(negedge p2) t_p2f = $realtime;
    always @(negedge p1d) begin
        t_p1df = $realtime;
        if (armed && (p1 || !(t_p1f < $realtime))) fail(F_NOV, "p1d fell before (or with) p1");
    end
    always @(negedge p2d) begin
        t_p2df = $realtime;
        if (armed && (p2 || !(t_p2f < $realtime))) fail(F_NOV, "p2d fell before (or with) p2");
    end
    always @(posedge p1db) if (armed && !p1b) fail(F_NOV, "p1db rose before p1b");
    always @(posedge p2db) if (armed && !p2b) fail(F_NOV, "p2db rose before p2b");

    // ---- comparator clock: up in the gap before p1, down with p1
    real t_pcr, t_pcf, t_p1r, lag_pc, lead_pc;
    initial begin
        t_pcr = -1.0e9;
        t_pcf = -1.0e9;
        t_p1r = -1.0e9;
        lag_pc = 1.0e9;
        lead_pc = 1.0e9;
    end

    always @(posedge pc) begin
        t_pcr = $realtime;
        if (armed) begin
            npc++;
            if (p1 || p1d || p2 || p2d || !(t_p2df > t_p1r))
                fail(F_PC, "pc rose outside the gap between p2d's fall and p1's rise");
            else if ($realtime - t_p2df < lag_pc) lag_pc = $realtime - t_p2df;
        end
    end
    always @(posedge p1) begin
        t_p1r = $realtime;
        if (armed) begin
            if (pc !== 1'b1) fail(F_PC, "p1 rose with pc low");
            else begin
                if ($realtime - t_pcr < lead_pc) lead_pc = $realtime - t_pcr;
                if ($realtime - t_pcr < T_LEAD)
                    fail(F_PC, $sformatf("pc rose only %.3f ns before p1", $realtime - t_pcr));
            end
        end
    end
    always @(negedge pc) begin : pc_fall
        automatic real t = $realtime;
        t_pcf = t;
        if (armed) fork begin
            #(W_PC);
            if (t_p1f < t - W_PC || t_p1f > t + W_PC)
                fail(F_PC, $sformatf("pc fell %.3f ns from the nearest p1 fall", t - t_p1f));
        end join_none
    end
    always @(negedge p1) if (armed) begin : p1_fall_pc
        automatic real t = $realtime;
        fork begin
            #(W_PC);
            if (t_pcf < t - W_PC || t_pcf > t + W_PC) fail(F_PC, "p1 fell but pc did not");
        end join_none
    end
    always @(negedge rst) if (armed && pc !== 1'b0) fail(F_PC, "pc high when rst fell");

    // ---- complements: W_CMP after any edge of a pair, the two are each other's inverse
    string pair_name [5] = '{"p1", "p1d", "p2", "p2d", "rst"};
    task automatic cmp_later(input int k);
        logic a, b;
        #(W_CMP);
        case (k)
            0: begin a = p1;  b = p1b;  end
            1: begin a = p1d; b = p1db; end
            2: begin a = p2;  b = p2b;  end
            3: begin a = p2d; b = p2db; end
            default: begin a = rst; b = rstb; end
        endcase
        if (a == b) fail(F_CMP, $sformatf("%s and its complement both %b", pair_name[k], a));
    endtask
    always @(p1 or p1b)     if (armed) fork cmp_later(0); join_none
    always @(p1d or p1db)   if (armed) fork cmp_later(1); join_none
    always @(p2 or p2b)     if (armed) fork cmp_later(2); join_none
    always @(p2d or p2db)   if (armed) fork cmp_later(3); join_none
    always @(rst or rstb)   if (armed) fork cmp_later(4); join_none

    // ---- reset release and set
    real t_rr, t_rf;          // last rise and fall of rst_n
    int  k_p1f;               // p1 falls since rst_n rose (while it stays high); 0: none
    real t_k1;                // time of the first of them
    int  k_at_last_p1f;       // k_p1f at the last p1 fall
    bit  released;            // rst fell since rst_n rose
    bit  verbose;             // +verbose: print each release
    int  releases;
    initial begin
        t_rr = -1.0e9;
        t_rf = 0.0;
        k_p1f = 0;
        t_k1 = -1.0e9;
        k_at_last_p1f = 0;
        released = 1'b0;
        releases = 0;
        verbose = $test$plusargs("verbose");
    end

    function automatic bit may_release_at(int k);
        // the first p1 fall after rst_n rises, or the second when the first was within T_AMB
        return k == 1 || (k == 2 && t_k1 - t_rr < T_AMB);
    endfunction

    always @(posedge rst_n) begin
        t_rr = $realtime;
        released = 1'b0;
        // a p1 fall just before rst_n's rise, within T_AMB, may release too (the flop's window)
        if (p1 == 1'b0 && $realtime - t_p1f < T_AMB) begin
            k_p1f = 1;
            t_k1 = t_rr;
        end else k_p1f = 0;
        k_at_last_p1f = k_p1f;
    end
    always @(negedge rst_n) begin
        t_rf = $realtime;
        k_p1f = 0;
        fork begin
            #(W_SET);
            if (rst_n == 1'b0 && (rst !== 1'b1 || rstb !== 1'b0))
                fail(F_SET, "rst not set within W_SET of rst_n's fall");
        end join_none
    end
    always @(negedge p1) if (rst_n) begin
        k_p1f++;
        if (k_p1f == 1) t_k1 = $realtime;
        k_at_last_p1f = k_p1f;
        fork begin : no_release
            automatic int k = k_p1f;
            #(W_REL);
            if (rst_n && !released && rst && !may_release_at(k + 1) && armed)
                fail(F_REL, $sformatf("rst still high after p1 fall %0d since rst_n rose", k));
        end join_none
    end
    always @(negedge rst) begin : rst_fall
        automatic real t = $realtime;
        if (!rst_n) fail(F_REL, "rst fell while rst_n is low");
        fork begin : at_p1_fall
            #(W_REL);
            if (armed) begin
                if (t_p1f < t - W_REL || t_p1f > t + W_REL)
                    fail(F_REL, $sformatf("rst fell %.3f ns from the nearest p1 fall", t - t_p1f));
                else if (!may_release_at(k_at_last_p1f))
                    fail(F_REL, $sformatf("rst fell at p1 fall %0d since rst_n rose, not the first",
                                          k_at_last_p1f));
                if (verbose)
                    $display("logic_tb: release: rst_n rose at %.3f ns, rst fell at %.3f ns, p1 fall %0d after it (at %.3f ns)",
                             t_rr, t, k_at_last_p1f, t_p1f);
            end
        end join_none
        released = 1'b1;
        releases++;
    end
    always @(posedge rst) if (armed && !(rst_n == 1'b0 && $realtime - t_rf <= W_SET))
        fail(F_SET, "rst rose but rst_n did not just fall");

    // ---- dout: the model's decision at this cycle's p1, registered at p2's rise
    logic y_dec;
    real  t_p2r;
    int   dout_checks, dreset_checks, y_pos, y_neg;
    initial begin
        y_dec = 1'b0;
        t_p2r = -1.0e9;
        dout_checks = 0;
        dreset_checks = 0;
        y_pos = 0;
        y_neg = 0;
    end
    always @(negedge p1) begin
        y_dec = y;
        if (rst == 1'b0) begin
            if (y) y_pos++;
            else y_neg++;
        end
    end
    always @(posedge p2) begin
        t_p2r = $realtime;
        if (armed) fork begin : dout_at_p2
            automatic logic want = y_dec;
            automatic logic was_rst = rst;
            #(W_DOUT);
            if (rst_n && !was_rst && !rst) begin
                dout_checks++;
                if (dout !== want)
                    fail(F_DOUT, $sformatf("dout %b after p2's rise, the model decided %b", dout, want));
            end else if (was_rst && rst) begin
                dreset_checks++;
                if (dout !== 1'b0) fail(F_DRST, "dout not 0 at p2's rise while rst is high");
            end
        end join_none
    end
    always @(dout) if (armed) begin : dout_change
        automatic real t = $realtime;
        automatic logic v = dout;
        if (v && rst) fail(F_DRST, "dout rose while rst is high");
        fork begin : dout_edge
            #(W_DOUT);
            if (!(t_p2r >= t - W_DOUT && t_p2r <= t + W_DOUT) &&
                !(v == 1'b0 && t - t_rf <= W_SET && t >= t_rf))
                fail(F_DOUT, "dout changed away from p2's rise and not cleared by rst_n");
        end join_none
    end

    // ---- stimulus: rst_n episodes
    int planned_releases, planned_cycles;
    initial begin
        planned_releases = 0;
        planned_cycles = 0;
    end

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        planned_cycles += n;
    endtask

    // rst_n rises at point `where` of the clock
    task automatic release_at(input int where);
        case (where)
            0: begin @(posedge p1); #(20.0); end                   // inside p1
            1: begin @(negedge p1d); #(1.0); end                   // inside the gap after p1
            2: begin @(posedge p2); #(30.0); end                   // inside p2
            3: begin @(negedge p2d); #(1.0); end                   // inside the gap after p2
            4: begin @(posedge clk); #(T / 2 - 3.0); end           // 3 ns before clk (p1) falls
            5: begin @(posedge clk); #(T / 2 - 0.2); end           // in the flop's window, before
            6: begin @(negedge clk); #(0.2); end                   // in the window, after g1b rises
            7: begin @(posedge clk); end                           // at clk's rise (p2 ending)
            default: begin @(posedge p1); #(0.5); end              // just after p1 rises
        endcase
        rst_n = 1'b1;
    endtask

    // rst_n falls at point `where`
    task automatic assert_at(input int where);
        case (where % 5)
            0: begin @(posedge p2); #(10.0); end                   // inside p2
            1: begin @(posedge p1); #(40.0); end                   // inside p1
            2: begin @(negedge p1d); #(1.5); end                   // inside the gap after p1
            3: begin @(negedge clk); end                           // as p1 ends
            default: begin @(negedge p2d); #(1.5); end             // inside the gap after p2
        endcase
        rst_n = 1'b0;
    endtask

    initial begin : stimulus
        rst_n = 1'b0;                      // asserted from time 0, the clock running
        cycles(4);
        for (int i = 0; i < 9; i++) begin
            release_at(i);
            planned_releases++;
            cycles(30 + 3 * i);
            assert_at(i);
            cycles(3);                     // several cycles held
        end
        // a reset shorter than a clock, inside p2: set at once, released at the next p1 fall
        release_at(2);
        planned_releases++;
        cycles(20);
        @(posedge p2); #(10.0); rst_n = 1'b0; #(10.0); rst_n = 1'b1;
        planned_releases++;
        cycles(20);
        // released in the gap after p1, asserted again inside p2: no release in between
        assert_at(0);
        cycles(2);
        release_at(1);
        @(posedge p2); #(20.0); rst_n = 1'b0;
        cycles(3);
        release_at(3);
        planned_releases++;
        cycles(N_END);
        #(T / 4);
        finish_bench();
    end

    // a stimulus that stalls (a phase that never comes) ends here, without a figure
    initial begin
        #(T * 5000.0);
        $fatal(1, "logic_tb: the stimulus stalled at %.3f ns (a phase edge never came); no figure", $realtime);
    end

    task automatic finish_bench();
        string params;
        int total;
        if (releases != planned_releases)
            fail(F_COV, $sformatf("%0d releases seen, %0d made", releases, planned_releases));
        if (ncyc < planned_cycles)
            fail(F_COV, $sformatf("%0d cycles checked, %0d run", ncyc, planned_cycles));
        if (dout_checks < N_END)
            fail(F_COV, $sformatf("only %0d dout checks", dout_checks));
        if (dreset_checks < 20)
            fail(F_COV, $sformatf("only %0d dout checks under reset", dreset_checks));
        if (y_pos < 50 || y_neg < 50)
            fail(F_COV, $sformatf("the model decided +1 %0d and -1 %0d times: not converting", y_pos, y_neg));
        if (!$value$plusargs("params=%s", params)) params = "(none)";
        total = 0;
        foreach (fails[k]) total += fails[k];
        $display("logic_tb: sdm_logic (hd stand-ins with the kit's typical Liberty delays) around sdm_model, parameters %s", params);
        $display("logic_tb: least gaps with the stand-ins (not a circuit figure): p1d fall to p2 rise %.3f ns, p2d fall to p1 rise %.3f ns",
                 gap_12, gap_21);
        $display("logic_tb: pc with the stand-ins (not a circuit figure): least lag after p2d's fall %.3f ns, least lead before p1's rise %.3f ns",
                 lag_pc, lead_pc);
        $display("logic_tb: failures by check: phase order %0d, non-overlap %0d, complements %0d, release %0d, reset set %0d, dout %0d, dout reset %0d, comparator clock %0d, coverage %0d",
                 fails[F_ORDER], fails[F_NOV], fails[F_CMP], fails[F_REL], fails[F_SET], fails[F_DOUT],
                 fails[F_DRST], fails[F_PC], fails[F_COV]);
        $display("cycles = %0d", ncyc);
        $display("releases = %0d", releases);
        $display("dout_checks = %0d", dout_checks);
        $display("failures = %0d", total);
        $finish;
    endtask
endmodule
