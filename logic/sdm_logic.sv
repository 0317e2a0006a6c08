// sdm_logic: the modulator's logic block in synthesisable SystemVerilog, the RTL of
// netlist/logic.spice (same cells, same nets, same names):
//   - the two-phase non-overlapping generator: one delay line on clk with two taps, d1 (D1) and
//     d2 (D1 + D2), four phase gates and their inverter drivers. These are instances of the same
//     sky130_fd_sc_hd cells as the transistor netlist, marked dont_touch, because their delays ARE
//     the design (t_d = D1, t_nov = D2): synthesis and the flow's repair must neither merge,
//     resize nor buffer them.
//       p1 = clk & d2,   p1d = d1 & d2,   p2 = !clk & !d2,   p2d = !d1 & !d2
//   - the reset release: q is cleared at once while rst_n is low and set on the first rise of
//     g1b (the fall of p1) after rst_n rises; rst = !q and rstb = q hold the integrators.
//   - the output register: dout = y on the rise of g2 (p2's start), cleared while q = 0.
//   - the comparator clock pc = clk & lc: up in the gap before p1, down with p1.
// The two flops are always_ff: the flow maps them (to dfrtp, as the netlist has them).
// Power pins are implicit (VPWR/VPB = vdd, VGND/VNB = vss), as in the kit's cells without
// USE_POWER_PINS.
module sdm_logic (
    input  logic clk,     // 6.4 MHz, from the bench's hd buffer
    input  logic rst_n,   // active low, asynchronous
    input  logic y,       // the comparator's decision (SR latch output, set in Phi1)
    output logic p1, p1b, p1d, p1db,
    output logic p2, p2b, p2d, p2db,
    output logic rst, rstb,
    output logic dout,    // registered bitstream
    output logic pc       // comparator clock
);
    logic l1, d1, l3, l4, l5, d2, lc;
    logic g1b, g1db, g2, g2d;
    logic h1, h1d, h2, h2d;
    logic gcb;
    logic q, qb;

    // ---- delay line: D1 = sd3 + sd1 (t_d), D2 = four sd3 (t_nov)
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd3_1 xl1 (.A(clk), .X(l1));
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd1_1 xl2 (.A(l1),  .X(d1));
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd3_1 xl3 (.A(d1),  .X(l3));
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd3_1 xl4 (.A(l3),  .X(l4));
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd3_1 xl5 (.A(l4),  .X(l5));
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd3_1 xl6 (.A(l5),  .X(d2));

    // ---- phase gates: g1b = !p1, g1db = !p1d, g2 = p2, g2d = p2d
    (* dont_touch = "true" *) sky130_fd_sc_hd__nand2_1 xg1  (.A(clk), .B(d2), .Y(g1b));
    (* dont_touch = "true" *) sky130_fd_sc_hd__nand2_1 xg1d (.A(d1),  .B(d2), .Y(g1db));
    (* dont_touch = "true" *) sky130_fd_sc_hd__nor2_1  xg2  (.A(clk), .B(d2), .Y(g2));
    (* dont_touch = "true" *) sky130_fd_sc_hd__nor2_1  xg2d (.A(d1),  .B(d2), .Y(g2d));

    // ---- drivers (inv_4 for ~80 fF of switch gates each); true phase and complement one inv_1
    //      stage apart, from one gate output
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp1   (.A(g1b),  .Y(p1));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1 xq1   (.A(g1b),  .Y(h1));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp1b  (.A(h1),   .Y(p1b));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp1d  (.A(g1db), .Y(p1d));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1 xq1d  (.A(g1db), .Y(h1d));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp1db (.A(h1d),  .Y(p1db));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1 xq2   (.A(g2),   .Y(h2));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp2   (.A(h2),   .Y(p2));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp2b  (.A(g2),   .Y(p2b));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1 xq2d  (.A(g2d),  .Y(h2d));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp2d  (.A(h2d),  .Y(p2d));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_4 xp2db (.A(g2d),  .Y(p2db));

    // ---- comparator clock: rises an sd3 and an sd1 after d1, so v2 is held and still
    //      when the comparator decides; falls with clk, as p1 does
    (* dont_touch = "true" *) sky130_fd_sc_hd__dlygate4sd1_1 xlc (.A(l3), .X(lc));
    (* dont_touch = "true" *) sky130_fd_sc_hd__nand2_1 xgc (.A(clk), .B(lc), .Y(gcb));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1   xpc (.A(gcb), .Y(pc));

    // ---- reset release: q = 0 while rst_n is low, 1 from the first p1 fall after rst_n rises
    always_ff @(posedge g1b or negedge rst_n)
        if (!rst_n) q <= 1'b0;
        else        q <= 1'b1;

    // rst = !q, rstb = q (inv_2 each for ~80 fF of reset-switch gates)
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_2 xr1 (.A(q),  .Y(rst));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_1 xr2 (.A(q),  .Y(qb));
    (* dont_touch = "true" *) sky130_fd_sc_hd__inv_2 xr3 (.A(qb), .Y(rstb));

    // ---- output register: dout = y at p2's start, 0 while the integrators are held
    always_ff @(posedge g2 or negedge q)
        if (!q) dout <= 1'b0;
        else    dout <= y;
endmodule
