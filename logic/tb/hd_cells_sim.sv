// hd_cells_sim: timed behavioural stand-ins, for Verilator only, of the sky130_fd_sc_hd cells that
// logic/sdm_logic.sv and logic/cic_iq.sv instantiate. The kit's own Verilog models (libs.ref/sky130_fd_sc_hd/verilog)
// are built on UDP primitives, which Verilator does not take, and their specify delays are all 0;
// the Icarus reset test (logic/tb/logic_reset_tb.sv) uses the kit's models themselves.
//
// Delays: the kit's typical Liberty, sky130_fd_sc_hd__tt_025C_1v80.lib, 50 % to 50 %, the
// cell_rise and cell_fall tables of each arc interpolated at a 0.1 ns input transition and the load
// that the cell drives in netlist/logic.spice (input pin capacitances from the same file; 85 fF on
// each phase: 80 fF of switch gates and 5 fF of wire; 80 fF on rst and rstb; 11 fF on pc: the
// comparator's clock gates and 5 fF of wire). One figure a cell type: where instances of a type
// drive different loads, the figure is the one named below.
//
//   cell           arc    rise    fall   (ns)  load
//   dlygate4sd3_1  A->X   0.540   0.562        1.6 fF, the next delay cell (the d2 tap, 9.3 fF:
//                                               0.602 / 0.615, and l3 with xlc, 3.2 fF:
//                                               0.560 / 0.581, are modelled as the others)
//   dlygate4sd1_1  A->X   0.229   0.267        6.3 fF, the d1 tap (xl3, xg1d, xg2d)
//   nand2_1        A->Y   0.131   0.107        11.3 fF, an inv_4 and an inv_1 input (xgc drives
//                  B->Y   0.139   0.109        an inv_1, 2.3 fF: A 0.072 / 0.055, B 0.082 /
//                                               0.058, modelled as the others)
//   nor2_1         A->Y   0.221   0.089        11.3 fF
//                  B->Y   0.207   0.084
//   inv_1          A->Y   0.108   0.077        9.0 fF, an inv_4 input (xq2 etc.; xr2 drives an
//                                               inv_2, 4.5 fF: 0.081 / 0.057, and xpc drives pc,
//                                               11 fF: 0.120 / 0.084, are modelled as the others)
//   inv_2          A->Y   0.306   0.175        80 fF (rst, rstb)
//   inv_4          A->Y   0.216   0.118        85 fF (each phase and complement)
//
// The bench checks order and windows, not the gap's size (that is benches/phases.sp on the cells
// that Magic extracts, and the flow's row).
//
// Each input pin is delayed by its arc's delay to the output edge it causes, then the function is
// taken at once: in nand2, nor2 and the inverters (negative unate) a pin's rise is delayed by its
// arc's fall time and its fall by the rise time; in the delay cells (buffers) rise by rise. The
// phase generator makes no pulse shorter than these delays, so transport and inertial delay agree.
// (Verilator 5.046 takes only the first figure of `assign #(rise, fall)`, hence the pin process.)
`timescale 1ns / 1ps

// a pin delay: out follows in, rises T_RISE and falls T_FALL later
module hd_sim_delay #(parameter real T_RISE = 0.1, parameter real T_FALL = 0.1)
                     (input logic in, output logic out);
    always begin                       // the first pass at time 0 sets out from in's start value
        out <= #(in ? T_RISE : T_FALL) in;
        @(in);
    end
endmodule

module sky130_fd_sc_hd__dlygate4sd3_1 (input logic A, output logic X);
    hd_sim_delay #(.T_RISE(0.540), .T_FALL(0.562)) d (.in(A), .out(X));
endmodule

module sky130_fd_sc_hd__dlygate4sd1_1 (input logic A, output logic X);
    hd_sim_delay #(.T_RISE(0.229), .T_FALL(0.267)) d (.in(A), .out(X));
endmodule

module sky130_fd_sc_hd__nand2_1 (input logic A, input logic B, output logic Y);
    logic a, b;
    hd_sim_delay #(.T_RISE(0.107), .T_FALL(0.131)) da (.in(A), .out(a));
    hd_sim_delay #(.T_RISE(0.109), .T_FALL(0.139)) db (.in(B), .out(b));
    assign Y = !(a & b);
endmodule

module sky130_fd_sc_hd__nor2_1 (input logic A, input logic B, output logic Y);
    logic a, b;
    hd_sim_delay #(.T_RISE(0.089), .T_FALL(0.221)) da (.in(A), .out(a));
    hd_sim_delay #(.T_RISE(0.084), .T_FALL(0.207)) db (.in(B), .out(b));
    assign Y = !(a | b);
endmodule

module sky130_fd_sc_hd__inv_1 (input logic A, output logic Y);
    logic a;
    hd_sim_delay #(.T_RISE(0.077), .T_FALL(0.108)) d (.in(A), .out(a));
    assign Y = !a;
endmodule

module sky130_fd_sc_hd__inv_2 (input logic A, output logic Y);
    logic a;
    hd_sim_delay #(.T_RISE(0.175), .T_FALL(0.306)) d (.in(A), .out(a));
    assign Y = !a;
endmodule

module sky130_fd_sc_hd__inv_4 (input logic A, output logic Y);
    logic a;
    hd_sim_delay #(.T_RISE(0.118), .T_FALL(0.216)) d (.in(A), .out(a));
    assign Y = !a;
endmodule

// The decimator's word clock (logic/cic_iq.sv). Its benches check words a clock cycle at a time,
// not delays, so these carry a nominal 0.1 ns.
module sky130_fd_sc_hd__clkinv_1 (input logic A, output logic Y);
    logic a;
    hd_sim_delay #(.T_RISE(0.1), .T_FALL(0.1)) d (.in(A), .out(a));
    assign Y = !a;
endmodule

// latch transparent while CLK is low, GCLK = CLK & latch
module sky130_fd_sc_hd__dlclkp_1 (input logic CLK, input logic GATE, output logic GCLK);
    logic enable, gclk;
    always_latch
        if (!CLK) enable = GATE;
    assign gclk = CLK & enable;
    hd_sim_delay #(.T_RISE(0.1), .T_FALL(0.1)) d (.in(gclk), .out(GCLK));
endmodule
