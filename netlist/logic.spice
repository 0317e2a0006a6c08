* logic: two-phase non-overlapping clock generator, reset release and dout register,
* from sky130_fd_sc_hd cells only (VPWR/VPB = vdd, VGND/VNB = vss).
*
*   One delay line on clk, two taps: d1 = clk delayed by D1, d2 = clk delayed by D1 + D2.
*     p1  = clk & d2      rises D1+D2 after clk rises, falls as clk falls
*     p1d = d1  & d2      rises with p1, falls D1 after p1      (t_d   = D1)
*     p2  = !clk & !d2    rises D1+D2 after clk falls, falls as clk rises
*     p2d = !d1 & !d2     rises with p2, falls D1 after p2
*   so p1d falls D2 before p2 rises, and p2d D2 before p1 rises (t_nov = D2, give or take
*   one gate stage, because the p2 side is the inverting one). The four gates and their
*   drivers are alike, so the gaps do not rest on a race between unlike paths. One line
*   serves both phases: half the delay cells and switching events of a cross-coupled
*   pair of chains, which matters in whole-modulator transients (review finding R9).
*   Timing targets: t_d 0.5-1.5 ns; t_nov >= 1.5 ns at ff_cold, <= 4 ns at ss.
*   The integration window (p2d high, p1 low) is T/2 - t_nov.
*   benches/phases.sp, schematic, 80 fF loads: t_d 0.66-0.99 ns, t_nov 1.77-2.71 ns (least
*   1.77 ns at ff_cold, most 2.71 ns at tt; complements' gaps 1.77-2.51 ns), p2 window
*   74.5 ns at tt; 10.7-15.1 uA with its loads over the four corners (11.1 uA at tt).
*
*   rst (integrators held) is cleared at once while rst_n is low and released on the first
*   p1 FALL after rst_n rises, so it falls in the gap after a p1 and the first integration
*   (next p2) starts from zero. One flop: if rst_n rises within its recovery window, the
*   flop has the whole gap (>= 1.7 ns at ff_cold) to settle before p2 rises; either
*   outcome releases at a p1 fall (this one or the next).
*   dout = y on p2's rise, held at 0 while rst is high (its flop is cleared by the
*   release flop's Q, which rst_n pulls low at once).
*
*   pc = clk & l5 clocks the comparator. l5 is two dlygate4sd3 after d1, so pc rises in
*   the gap after p2d falls, well ahead of p1, and falls with clk as p1 does.
*   A comparator clocked by p1 decided while int2's Phi1 switches kicked v2 by 50-150 mV
*   with the sign of the previous decision, an effective hysteresis of 40-50 mV. In the
*   gap v2 is held and nothing switches on it. benches/phases.sp: pc rises 0.50-0.70 ns
*   after p2d falls and 1.32-1.76 ns before p1 rises over the four corners (least lead
*   at ff_cold), against the comparator's 0.46-0.90 ns decision.
*
*   Loads per phase output and per complement: sized for ~80 fF of TG gates and wire; the
*   integrator networks and both OTAs' CMFB switches measured 24-48 fF a net at tt (charge
*   per edge), plus 15 fF of wire in sdm; each phase output has an inv_4, rst/rstb an inv_2.
.subckt logic vdd vss clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db rst rstb y dout pc

* ---- delay line. dlygate4sd3 is 0.42 ns at tt, 0.30 ns at ff_cold, 0.33-0.39 ns at ss in
*      the kit's netlist; dlygate4sd1 0.16 / 0.12 / 0.24 ns.
* D1 = sd3 + sd3 + sd1: t_d 0.92-0.99 ns at tt, 0.66-0.67 ns at ff_cold (>= 0.5 ns)
xl1  clk  vss vss vdd vdd l1   sky130_fd_sc_hd__dlygate4sd3_1
xl2  l1   vss vss vdd vdd l2   sky130_fd_sc_hd__dlygate4sd3_1
xl3  l2   vss vss vdd vdd d1   sky130_fd_sc_hd__dlygate4sd1_1
* D2 = six sd3: t_nov 2.46-2.71 ns at tt, 1.77-2.08 ns at ff_cold (>= 1.5), <= 2.65 ns at ss
xl4  d1   vss vss vdd vdd l4   sky130_fd_sc_hd__dlygate4sd3_1
xl5  l4   vss vss vdd vdd l5   sky130_fd_sc_hd__dlygate4sd3_1
xl6  l5   vss vss vdd vdd l6   sky130_fd_sc_hd__dlygate4sd3_1
xl7  l6   vss vss vdd vdd l7   sky130_fd_sc_hd__dlygate4sd3_1
xl8  l7   vss vss vdd vdd l8   sky130_fd_sc_hd__dlygate4sd3_1
xl9  l8   vss vss vdd vdd d2   sky130_fd_sc_hd__dlygate4sd3_1

* ---- phase gates (before the drivers): g1b = !p1, g1db = !p1d, g2 = p2, g2d = p2d
xg1  clk  d2  vss vss vdd vdd g1b  sky130_fd_sc_hd__nand2_1
xg1d d1   d2  vss vss vdd vdd g1db sky130_fd_sc_hd__nand2_1
xg2  clk  d2  vss vss vdd vdd g2   sky130_fd_sc_hd__nor2_1
xg2d d1   d2  vss vss vdd vdd g2d  sky130_fd_sc_hd__nor2_1

* ---- drivers, 80 fF each (inv_4: ~0.2 ns edges; a first cut with inv_2 gave 0.3/0.5 ns
*      edges and up to 0.36 ns of complement skew at ss_cold): true phase and complement
*      from one gate output, one inv_1 stage apart
xp1   g1b  vss vss vdd vdd p1   sky130_fd_sc_hd__inv_4
xq1   g1b  vss vss vdd vdd h1   sky130_fd_sc_hd__inv_1
xp1b  h1   vss vss vdd vdd p1b  sky130_fd_sc_hd__inv_4
xp1d  g1db vss vss vdd vdd p1d  sky130_fd_sc_hd__inv_4
xq1d  g1db vss vss vdd vdd h1d  sky130_fd_sc_hd__inv_1
xp1db h1d  vss vss vdd vdd p1db sky130_fd_sc_hd__inv_4
xq2   g2   vss vss vdd vdd h2   sky130_fd_sc_hd__inv_1
xp2   h2   vss vss vdd vdd p2   sky130_fd_sc_hd__inv_4
xp2b  g2   vss vss vdd vdd p2b  sky130_fd_sc_hd__inv_4
xq2d  g2d  vss vss vdd vdd h2d  sky130_fd_sc_hd__inv_1
xp2d  h2d  vss vss vdd vdd p2d  sky130_fd_sc_hd__inv_4
xp2db g2d  vss vss vdd vdd p2db sky130_fd_sc_hd__inv_4

* ---- comparator clock: its load is the StrongARM's clock gates (~6 fF) and wire
xgc  clk  l5  vss vss vdd vdd gcb  sky130_fd_sc_hd__nand2_1
xpc  gcb  vss vss vdd vdd pc   sky130_fd_sc_hd__inv_1

* ---- reset release: q = 0 while rst_n is low; q = 1 from the first rise of g1b (p1's
*      fall) after rst_n rises. rst = !q, rstb = q; ~80 fF each (reset TG gates)
xrf   g1b  vdd rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
xr1   q    vss vss vdd vdd rst  sky130_fd_sc_hd__inv_2
xr2   q    vss vss vdd vdd qb   sky130_fd_sc_hd__inv_1
xr3   qb   vss vss vdd vdd rstb sky130_fd_sc_hd__inv_2

* ---- output register: dout = y on the rise of g2 (p2's start), cleared while q = 0
xdo   g2   y   q   vss vss vdd vdd dout sky130_fd_sc_hd__dfrtp_1

* ---- wiring from the cell to the switch arrays
cw1 p1   vss 5f   $ est. wire load
cw2 p1b  vss 5f   $ est. wire load
cw3 p1d  vss 5f   $ est. wire load
cw4 p1db vss 5f   $ est. wire load
cw5 p2   vss 5f   $ est. wire load
cw6 p2b  vss 5f   $ est. wire load
cw7 p2d  vss 5f   $ est. wire load
cw8 p2db vss 5f   $ est. wire load
cw9 pc   vss 5f   $ est. wire load
.ends logic
