* comp: StrongARM latch and NAND SR latch, the modulator's 1-bit quantiser.
*   clk = pc (logic): the latch evaluates from the gap before p1 through p1, while v2 is
*   held and no switch on it moves, and resets in p2; the SR latch holds y/yb through
*   p2, when the DACs are read and dout is registered.
*   y = 1 when v(inp) > v(inn) at pc's rise. Inputs are OTA2's outputs: CM 0.9 V,
*   up to +/-0.8 V differential.
*   Reset (clk low): all four inner nodes precharged to vdd, so no decision is
*   remembered (trip points after y = 1 and y = 0 within 0.03 mV on int2's outputs) and
*   there is no static current in either state: the
*   average supply current is the charge of these nodes and of the y/yb loads only:
*   0.66 uA at tt with y toggling every cycle (benches/comp.sp), against a 10 uA budget.
*   Offset (untrimmed, input pair Vth mismatch): sigma 5.5 mV over 20 samples at tt;
*   decision 0.71-1.16 ns from the clock at 10 mV overdrive over the corners, on int2's
*   outputs (0.46-0.90 ns from 100 ohm sources). Resolution on int2's outputs, from either
*   previous decision: 0.0095 / 0.0086 / 0.0066 / 0.012 mV at tt / ss_cold / ss_hot /
*   ff_cold, about the bench's bisection step (0.03 mV).
*   Headroom at ss_cold, 1.7 V: input pair Vgs = 0.9 V at the start of evaluation
*   (tail node at 0 V) against Vth ~0.65 V; the latch needs no standing current.
*   Modulator reset (rstb low, from logic): the StrongARM does not evaluate (tail cut) and
*   the SR latch is forced to y = 1, yb = 0, so the decision that drives both DACs in the
*   first p2 after release is a known +1, the first decision of the loop equations
*   (sdm/loop.py). rstb rises after p1 and pc fall, when the StrongARM is resetting, so no
*   decision made under reset can reach the latch (review F3).
.subckt comp vdd vss inp inn clk rstb y yb

* tail switch: 2/0.15, a strong pull for a sub-ns decision; it conducts only until the
* x nodes have discharged (no static current once the latch has resolved)
xm0  tl   clk  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* reset cut in series: 4/0.15, on whenever the modulator runs (rstb high), half xm0's resistance
xm0r tail rstb tl   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair: 4/0.5 each, separate instances (own mismatch draws); WL = 2 um2 keeps the
* Vth mismatch (the offset's main part) to a few mV sigma; Cgs ~17 fF on OTA2's outputs
xm1  xa   inp  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2  xb   inn  tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cross-coupled nfets over the pair (outa falls when inp wins): 1/0.15, their mismatch
* is divided by the pair's gain during the x-node phase
xm3  outa outb xa   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm4  outb outa xb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cross-coupled pfets: 1/0.15, restore the losing output to vdd
xm5  outa outb vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6  outb outa vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset pfets: minimum width, each node has the whole p2 (~75 ns) to reach vdd
xm7  outa clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm8  outb clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm9  xa   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm10 xb   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffers: two small inverters a side. In reset both first inverters sit with
* input high and output low whatever y is, so the latch's state does not load outa and
* outb unequally (a first cut that drove the NANDs directly from outa/outb showed a
* 5.6 mV systematic offset, the memory of the previous y through the NAND gate loads)
xm11 oa1  outa vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm12 oa1  outa vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm13 sb   oa1  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm14 sb   oa1  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm15 ob1  outb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm16 ob1  outb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm17 rb   ob1  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xm18 rb   ob1  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* NAND SR latch: y = nand(sb, yb, rstb), yb = nand(rb, y); sb/rb (active low) follow
* outa/outb. Both high in the StrongARM's reset: the latch holds. rstb low forces y = 1 and,
* with rb held high by the cut tail, yb = 0. Each NAND drives two dac instances (~20 fF
* each), the dout flop and the other NAND, ~50 fF: 1/0.15 devices give edges of ~0.2 ns;
* y's three-high nfet stack is 1.5 um wide so that its fall keeps pace with yb's.
xm19 y    sb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm20 y    yb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm27 y    rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm21 y    sb   sy   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm22 sy   yb   sy2  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm28 sy2  rstb vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xm23 yb   rb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm24 yb   y    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm25 yb   rb   syb  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm26 syb  y    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* outputs run to both integrators' dac cells
cw1 y  vss 5f   $ est. wire load
cw2 yb vss 5f   $ est. wire load
.ends comp
