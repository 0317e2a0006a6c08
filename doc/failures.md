# Design failures

Each design failure met while building bafresonator_sdm: what was seen, the cause, the fix, and
the run that shows it. Runs are `signoff sim` runs of the schematic at the corner named.

## Bias and OTAs

1. **vbn left floating.** The first OTA1 operating point had vbn at 0.90 V, the tail cut off and
   the outputs at 3 mV. Cause: `ibias` and `vbn` were two port names with nothing joining them in
   the bias cell. Fix: a kit metal-1 jumper (res_generic_m1) joins them and the diode sits on vbn.
   Run: OTA1 operating-point probe at tt (first run).
2. **Finger width moved the PMOS current.** Fold sources drawn with 5.8 um fingers against the
   replica's 4 um ran 13 % low (OTA1 52.3 uA instead of about 60). Cause: the pfet threshold
   depends on finger width. Fix: the fold sources keep the replica's finger width (3.9 um x 12).
3. **No headroom margin in the first bias cut.** Fold-source Vsd 0.14 V and sink Vds 0.12 V at tt.
   Cause: cascode-bias diodes too short (vbpc L = 1.2, vbnc L = 2). Fix: both diodes L = 3.
4. **Tail current short.** 28.8 uA instead of 30. Cause: the tail's Vds (0.34 V) is far from its
   diode's (0.67 V). Fix: tail W 24 -> 25 um.
5. **CMFB charge injection.** The p1 switches on the cmfb side dumped about 1.5 fC a cycle; the
   output CM sat 19 / 37 mV above vcm in Phi2 (OTA1 / OTA2). Fix: half-size dummy switches beside
   them: 5 / 8.5 mV. Run: CMFB probe at tt.
6. **OTA2 gain low at ss_hot.** 55.8 dB at +0.8 V. Cause: the vbpc diode's overdrive rises when
   hot, leaving the PMOS cascode in triode at a 1.3 V output. Fix: diode W 1 -> 1.5 um (57.0 dB);
   W = 2 would leave only 0.18 V at ss_cold. Run: ota2_dc at ss_hot.

## Integrator networks

9. **Regular-Vt switches dead near vcm.** The first `ron` run at ss_cold, 1.7 V (a 1/1 um
   regular-Vt TG) read 196 kohm near 0.85 V: both devices sit at threshold at -40 C. Fix: every
   integrator and CMFB switch is an lvt TG with L = 0.5 um; the worst is now 24.7 kohm (1/1 um,
   on 25 fF). Run: ron at ss_cold.
10. **gres's int2 figures wrong under mismatch.** With +/- pulses and v1 assumed zero between them,
    20 samples gave eps2 0.058-0.107 and c1 0.985-1.007 while gr held within 0.2 %. Cause: int1 is
    open-loop in that bench, and its mismatch offset (mV a cycle) made v1 drift during int2's
    decays. Fix: a least-squares fit of v2[n+1] = k v2[n] + c1 v1[n] + o2 on the v1 that int2
    really sampled: eps2 0.0773-0.0777. Run: gres at tt, 20 samples.
11. **ota1_settle read the step one cycle early** (0.164 V instead of 0.318 V), and after `reset`
    the first run's measures were lost with their plot. Fix: the start value is read at the
    right cycle and kept in `set` variables. Run: ota1_settle at tt.

## Comparator, DAC and logic

12. **Comparator systematic offset.** With the NAND SR latch driven straight from the StrongARM
    outputs the nominal offset was 5.6 mV: the latch's held state loaded the two outputs
    unequally. Fix: two inverters on each side; nominal offset 0.00 mV (0.03 mV resolution).
    Run: comp at tt.
13. **p1 -> p1d too short.** Two dlygate4sd3 gave 0.58 ns at ff_cold, 0.08 ns above the 0.5 ns
    least. Fix: a dlygate4sd1 added (0.645 ns). Run: phases at ff_cold.
14. **DAC pfet too weak.** 4/0.15 um gave 1.70 kohm at ss_cold. Fix: 7 um in two fingers
    (0.98 kohm).
15. **Logic too slow to simulate.** The first generator (cross-coupled NOR pair, 2 x (3 + 5) delay
    cells, inv_4 drivers, a two-dfstp synchroniser; 326 MOSFETs) took 12.5 s for 400 ns alone and
    about 90 % of a whole integrator bench's time. Fix: one delay line on clk with two taps and
    one release flop (218 MOSFETs): 4.7 s. Benches of one block (gres, ota1_settle) drive the
    phases from bench pulses with the logic's timing and 0.2 ns edges.
16. **inv_2 phase drivers too weak.** 0.3/0.5 ns edges into 80 fF, 0.36 ns complement skew and
    a 1.54 ns complement gap at ss_cold. Fix: inv_4 drivers (skew <= 0.235 ns, gaps >= 1.71 ns).
    Run: phases at ss_cold.

## Benches and scripts

17. **Parameters inside .control.** `{vcm}`, `{expr}` and `.param` names are not vectors in an
   ngspice control block ("vector tclk is not available", "unknown parameter on .tran"): the
   first dc run simulated nothing. Fix: literal times in the control blocks (dc, sine, startup).
18. **The bench's clock buffer was missing in the dc command bench.** signoff's cell netlist for a
   command bench holds only the kit cells that the listed blocks use; the bench's
   sky130_fd_sc_hd__buf_2 was unknown. Fix: sdm/dcbench.py adds any kit cell the deck uses from
   the kit's SPICE.
19. **ngspice stall at a clock edge.** The phases bench stopped with "timestep too small" at
   88.125 ns, the comp bench at 166.25 ns: a 10-20 ps max step landed just short of a pulse
   breakpoint. Fix: literal pulse times and a 0.1 ns max step.
20. **`>` and `<` inside `let`** are file redirections in ngspice's control language (a file `h`
    appeared and rst_release_ok was undefined). Fix: `gt` and `lt`.
21. **The dc bench timed out.** The first whole-modulator dc run at tt (default solver, 2 ns
    max step, three runs beside other simulations) had not finished 302 clocks after the
    bench's 30 minutes. Cause: the modulator costs several seconds a clock (the hd logic cells
    are most of it). Fix: KLU solver and a 10 ns max step (1.7x on a 60-clock probe) and a
    90-minute limit for dc: 302 clocks in 10.6 minutes at tt. The run-time budget of 1.2 s a
    clock is still missed (see README).
22. **The SNDR script left in-band noise out** (review F1). With the tone at bin 5 of 1024 it
    dropped bins 0-2 and the tone +/- 2, 8 of the 33 in-band bins, where this NTF's noise is
    high: on the ideal loop it read 0.38 dB above a count of every bin but DC 0-1 and the tone
    +/- 1 (mean over 64 phases). Fix: sdm/spectrum.py counts every in-band bin and gives the
    DC lobe and the tone's three bins their neighbours' density; tests/test_spectrum.py holds it
    to a tone plus white noise of known power (the old script read 1.2 dB high there).
23. **The error budget's combined row was not the worst case** (review F2): eps2 at the end that
    helps, g below the locked window, and error powers from differences of single-run peak
    SNDRs whose run-to-run scatter (0.2 dB at 65536 samples) was the size of the margin. Fix:
    budget/budget.py averages every SNDR over eight tone phases, takes each error's in-band power
    against the nominal run on the same inputs, runs every pairing of g's and eps2's ends with
    every other error at its worse end, and judges the 45 dB row at each corner.

## Comparator and reset

24. **Reset left the first decision undefined** (review F3). Under rst the StrongARM kept
    deciding on v2 = OTA2's offset, and that decision drove both DACs in the first Phi2 after
    release; the loop equations took sign(0) there, and the records were read from the next
    decision, so model and transistors could start one decision apart (up to 0.78 % FS of the
    1.5 % agreement limit). Fix: comp takes rstb: a series nfet cuts the StrongARM's tail and a
    third NAND input forces the SR latch to y = 1 while rstb is low; sdm/loop.py starts from
    v1 = v2 = 0 with y[0] = +1; sdm/record.py reads that forced decision as decision 0 and fails
    a record in which it is not +1 (tests/test_record.py). Runs: comp, rst_y_ok = 1 at all four
    corners; dc at tt, each of the three bitstream means equal to the ideal loop's from the same
    reset state.

## Drawn core (layout/int1.py)

Runs are `signoff run` of configurations of the drawn leaves alone (drc, lvs, pex) and
`signoff sim` of gres and the OTA1 benches on the extracted leaves, at the corner named.

25. **vdd shorted to vbpc in ota1.** LVS: "ports vdd and vbpc are shorted". Cause: the fold
    sources' dummy gate heads were always drawn above their row, where they met the cascode row's
    vbpc gate bar. Fix: a dummy's head goes on the side of its row's first gate bar. Run: ota1
    lvs, match.
26. **MIM spacing in the CMFB.** A 4.4 um grid of CMFB capacitors failed capm.2b and capm.2b_a
    (KLayout) and capm.11 (Magic): bottom plates must be 1.2 um apart and from other met3, and
    other met3 1.34 um from a capm. Fix: 5.0 um column pitch, met3 jogs 1.45 um below the
    units, ota1 65 um wide so that the bias edge's met3 stays clear. Run: ota1 drc.
27. **Wide-metal spacing at the shared edge.** Each leaf was clean alone, but the abutted top
    failed m1.3ab and m3.3cd at the int1_caps | ota1 edge: the vss shields of both cells merged
    into metal over 3 um wide, which needs 0.28 um (met1) and 0.4 um (met3) of space. Fix:
    ota1's met1 shield starts 0.35 um and its met3 shield 0.4 um inside its edge. Run: drc of
    the top int1 (KLayout deck and Magic), no violation.
28. **Latch-up distance in ota1.** Magic's LU.2 flagged the last nMOS CMFB switch, over 15 um
    from a substrate tap. Fix: a second p tap beside the nMOS switches. Run: ota1 drc.
29. **via2 too near a capm (Magic only).** 46 capm.8 errors in int1_caps: a via2 0.12 um from a
    capm passed the KLayout deck, but Magic grows each via2 by 0.04 um a side. Fix: bottom-plate
    margin 0.45 um and site pitch 5.5 um, via2 0.15 um from the capm. Run: int1_caps drc.
30. **Wide met4 in the dummy ring.** m4.5ab around the summing-node slots: the solid vss met4
    ring is wide metal and needs 0.4 um; the slots left 0.35. Fix: slots 1.4 um wide. Run:
    int1_caps drc.
31. **One MIM too many in LVS.** Two dummy units had a floating top plate: the two
    summing-node slots cut an island out of the met4 ring with no via3 on it. Fix: a via3 where
    the two halves of the ring meet at the centre line. Run: lvs of the array alone.
32. **gres reads Cs1's fringe onto the summing node as g.** The extracted array gave
    gr = 0.012851 against 0.012801 for its schematic without wire loads (+0.39 %). Putting the
    extracted capacitors back one group at a time showed the unit strays at -0.16 %, tp-outp
    (5.3 fF) at -0.27 % and the 0.84 fF from Cs1's bottom plates (bsp) onto sump, the fringe of
    neighbouring top plates, at +0.84 %: gres steps x at the end of Phi1 in the cycles it reads,
    so that coupling carries the x step into v1. In the loop it is a feed-in of x of 0.28 % of
    b1, not a change of g. Left as it is: g = 0.01285 stays 8 % under the window's upper edge
    (0.0139). Run: gres at tt with only bsp-sump kept from the extracted netlist, gr 0.012922
    against 0.012815.

## Model, logic RTL and flow

33. **The noise estimate moves the ideal loop's peak.** With the thermal noise estimate on, the
    model's sweep on ideal coefficients peaks at 46.18 dB against 46.44 dB without it, where the
    budget, adding noise as a power, predicts 0.003 dB. At -2.0 dBFS the same noise raises the
    SNDR (45.59 to 45.80 dB): at -2.5 dBFS the noiseless loop sits in a favourable bit pattern
    that the noise breaks. Not mended: the model with noise is the figure; the budget's
    worst case (45.36 dB) may be some 0.2 dB optimistic. Run: `python3 sdm/model.py sweep` on
    tests/cases/model_ideal.params and model_noise.params (model).
34. **A DC input of 0.25 FS hides the noise.** The first seeding test of the model used +0.25 FS:
    the loop sits in a limit cycle there that this noise does not break (no decision changed
    in 20 000 cycles). Fix: the test uses a sine. Run: tests/test_model.py (model).
35. **Verilator takes only the first delay of `assign #(rise, fall)`.** The logic bench's first
    cell stand-ins fell after the rise delay. Fix: each input pin has its own delay process with
    a rise/fall expression (logic/tb/hd_cells_sim.sv). Run: a trial deck of one inverter.
36. **A pin delay as `always @(in)` never runs at time 0.** rstb read 1 with rst also 1 under
    reset until the first edge: a constant input makes no event. Fix: the process sets its
    output from the input's starting value on its first pass. Run: logic_tb, rstb = 0 at 5 ns.
37. **The RTL's dont_touch stops OpenROAD.** `link_design` failed with 'stoi': OpenROAD reads
    attribute values as integers and logic/sdm_logic.sv writes dont_touch = "true". Fix: a Yosys
    hook of flow/run.py drops the attribute after reading, and a floorplan hook marks the same
    cells and nets with set_dont_touch. Run: flow/run.py.
38. **The clock-tree step crashes on the delay line.** TritonCTS stopped with signal 11 at net
    d2 while it walked clk through the delay cells. Each flop has its own generator gate, so no
    tree is wanted. Fix: the CTS hook propagates the clocks instead of building a tree. Run:
    flow/run.py.
39. **A false recovery miss with ideal clocks.** -0.39 ns recovery at dout's reset after
    floorplan: ideal generated clocks gave g2 no delay-line latency, and the timer took g2's
    early edge through the gate's clk input. Fix: the gates' false arcs disabled, a setup
    multicycle of 0 from g1b to g2, clocks propagated from the CTS step. Run: flow/run.py,
    +2.84 ns at the fast corner.
40. **Two Liberty corners in one session mix.** The flow's slow-corner setup report took the fast
    Liberty's delay-line latency for g2 (2.45 ns against 8.99 ns). Fix: flow/run.py times each
    corner alone on the final ODB and SPEF; the flow's own figures are printed as flow_report_*.
    Run: flow/run.py.
41. **The slow Liberty corner.** The delay line is 2 % slower at ss_100C_1v60 than at
    ss_n40C_1v60 (no temperature inversion for these cells at 1.6 V): the flow's slow corner is
    ss_100C_1v60. Run: flow/run.py, STA of both.
42. **ngspice names plots by a running count.** The OTA noise decks read `setplot noise1` after
    thirty operating points and found no such plot; the spectrum was `noise2` after them. Fix:
    `setplot previous` from the totals plot. A one-point ac result is a scalar: the unit
    capacitor deck's `cu_ff[0]` failed; it prints the scalar. Run: ota1_noise and capunit at tt.

## Model against transistors, reset test and run time

43. **The comparator decided inside a kick of its own input** (review F11). The 1024-decision
    sine record at tt read 42.03 dB against 43.27 dB for the model on the same input from the
    same reset state, and 54 of its 1056 decisions had the opposite sign to the held v2 they were
    taken on (|v2| up to 53 mV), every one of them a repeat of the previous decision; the dc
    records at tt held 6 to 8 such decisions beyond 20 mV in each 256. Cause: the comparator was
    clocked by p1, and p1 and p1d rise together. At that instant int2's Φ1 switches (Cdac2's
    bottom plate from the DAC level to vcm, the shared top plate to vcm, Cd's bottom plate onto
    the crossed output) kicked v2 by 50 to 150 mV with the sign of the previous decision while
    the StrongARM was deciding: a hysteresis of up to about 50 mV, which the model does not
    have. Fix: the comparator is clocked by pc = clk & l5, which rises in the non-overlap gap
    0.50 to 0.70 ns after p2d falls and 1.32 to 1.76 ns before p1 (benches/phases.sp at the
    four corners on the circuit of bb863a0, the kit's cells without junctions), when v2 is held and nothing switches on it. After it the dc records at tt hold no
    such decision beyond 20 mV (3 to 6 of 256 within it, against 13 to 18 before), agree with
    the model for 42 to 100 decisions instead of 7 to 34, and a 40-clock run at default tolerances keeps every decision of a reltol = 1e-4
    run (the old circuit lost it after 20). The sine record at tt now reads 47.34 dB; the model on
    the same input reads 43.27 dB, but the two part after 12 decisions (at a v2 of 11 mV), so the
    pair is two realisations, not a deficit (the 4096-decision comparison is in the verification
    notes); with the logic's junction estimate (entry 47) the record reads 45.34 dB and follows
    the model for 115 decisions. Its 16 decisions that disagree with the held v2 all lie within 14 mV of the threshold
    and repeat the previous decision no more often than not (7 of 16). Runs: sine and dc at tt,
    before and after; the project row `decision_sign` now holds it at every corner.
44. **The agreement row could not see a wrong model** (review F5). Three 256-decision means are
    set by int1 and the end state: models with ε2 negated, ε2 = 0 or c1 = 0.7 gave the same
    means. Fix: the dc transients save the held v1 and v2 and the dc bench compares them state
    by state with the model (sdm/trajectory.py); the project row `trajectory` holds the RMS
    difference to 2 %. Run: dc at tt, 0.28 to 0.59 % with the model's own parameters, 6 to 55 %
    with wrong ones (tests/test_trajectory.py).
45. **The reset test could not fail** (review F6). With both flops' asynchronous resets removed
    the Icarus test still read 0 unknown outputs: its first check came after every flop had been
    clocked from known inputs, and it checked knownness only. Fix: the clock is held low from
    time 0 with rst_n low, the outputs are checked before any edge and for their values
    (rst = 1, rstb = 0, dout = 0), and the no-reset patch is the planted fault `logic_no_reset`.
    Run: logic_reset, 0 on the design and 58 on the patched copy.
46. **Simulator options that save time break the comparator and the flops.** trtol, chgtol and
    bypass each cut the whole-modulator transient's cost by 20 to 55 % at tt, but with trtol 15
    the first decision after the release came out +1 on a v2 of -307 mV, and bypass with trtol
    10 and chgtol 3e-14 made rst fall eight more times after the release in 40 clocks. Bypass
    alone kept every check but changed the dc decisions after 106 decisions. Fix: none is used;
    the verification notes give the table. Run: the 40-clock study at tt against reltol = 1e-4.
47. **dout lost the comparator's decision across one long time step at ff_cold** (review F5's
    row `decision_sign`). The CI run of bb863a0 counted two decisions at ff_cold whose dout had
    the opposite sign to the held v2 (−0.5 FS, decision 101, v2 = +50 mV; +0.25 FS, decision
    203, v2 = +192 mV). The held states show that both DACs took the comparator's decision each
    time: the loop equations' one-step residual there is −305 mV in v1 and −615 mV in v2, that
    is 2 b1 and 2 b2 with the recorded sign, and under 0.2 mV at every other step. The register
    lost it, not the comparator. The dout flop's own nodes, saved in reruns: at decision 203 its
    slave flipped within one 125 ps step across g2's fall (the step began at the bench clock's
    edge); at decision 101 its master flipped within one 240 ps step across g2's rise. A rerun of
    the −0.5 FS record at reltol = 1e-4 keeps decisions 1 to 100 and records decision 101
    right. Cause: the kit's SPICE of its hd cells carries no drain or source areas, so the flop's
    storage nodes held only gate and overlap charge, and a long step could land them in either
    stable state. Fix: the logic's cells with an estimate of their junctions
    (netlist/hd_cells.spice, generated by sdm/hd_cells.py; design notes). Reruns at ff_cold up to
    the failing decision keep every earlier decision and record the failing one right, with 19 %
    fewer Newton iterations a clock (1154 against 1423 at −0.5 FS, 1179 against 1451 at +0.25 FS). The lost decision had
    also moved ff_cold's bitstream mean at −0.5 FS by one decision in 256 (0.78 % FS) towards the
    input. Runs: dc at ff_cold in that CI run; the reruns of both records in the working tree.
48. **The model drifts from the transistors at ff_cold and ss_cold** (review F5; closed by
    entry 50). The
    trajectory row read 2.82 % at ff_cold in the CI run of bb863a0 against its 2 %, while tt
    read 0.59 %; with the logic's junction estimate (CI of cbc35af) it reads 2.88 % at ff_cold,
    2.68 % at ss_cold, 1.65 % at tt and 1.16 % at ss_hot, the records now following the model
    for longer (up to all 256 decisions), over which a steady offset weighs more. Taken step by step (the loop equations
    with ff_cold's parameters, from each held transistor state and decision to the next) the
    residual is under 0.2 mV RMS, but its mean is 0.04 to 0.25 mV a cycle in int1 (at ff_cold
    of the input's sign at ±0.5 FS, against the model's b1 x: about 0.1 % of the input's step). The
    resonator holds a steady int1 error in v2 at 1/gr = 78 times its size, so v2 runs 2 to 8 mV
    off the model over the decisions before the first differing one, with v1 within 0.5 mV. gres measures b1 with ±1 FS steps only, so the model has no parameter for a gain of
    the input path that depends on its level. Not fixed: the row stays in signoff/pending with
    its figure; a fix is a block bench of int1's input step at ±0.5 FS beside the DAC's, and a
    parameter for it in the model. Runs: dc at every corner (CI of bb863a0 and of cbc35af) and
    at ff_cold (working tree); the step-by-step fit in the working tree. Closed: with the
    charge tolerance of entry 50 and nothing else changed, the row reads 0.63 % at tt, 0.35 %
    at ss_cold, 0.28 % at ss_hot and 1.63 % at ff_cold, and the records at ss_cold and ss_hot
    follow the model for all 256 decisions of each input (dc at each corner, working tree of
    the I/Q pair). The int1 error was the integration's, not the circuit's, and the model
    needs no new parameter.
49. **The non-overlap passed 4 ns at a crossing** (review F9; closed by entry 55). After the logic's cells
    got their junction estimate (entry 47), `make crossings` on commit cbc35af read 4.013 ns
    from p1d's fall to p2's rise at sf, −40 C, 1.7 V against the plan's 1.5 to 4 ns (3.609 ns
    before); the other three gaps read up to 3.52 ns there, the locked corners 1.87 to 2.93 ns,
    and the integration window there, 72.69 ns, still meets its 72 ns. Cause: slow nfets and fast pfets
    lengthen the delay line's falling edges more than its rising ones, and the estimate slowed
    every cell by about a tenth. One mend was tried and not kept: D2's last delay cell as a
    dlygate4sd1 gives 3.62 ns at that crossing (sd2: 3.63 ns), but the least gap falls to
    1.66 ns at ff_cold on the phases bench and to 1.56 ns on the routed generator with its real
    loads, 62 ps above the hard 1.5 ns that guards against overlap, and the drawn cells' smaller
    junctions would lower it further. The 4 ns bound guards the integration window, which still
    holds (72.69 ns against 72 ns). The case is in signoff/pending as `crossing:sf_cold_lv`
    until the logic is drawn and extracted. Runs: make crossings, doc/crossings.md; phases at
    the four corners and the two crossings, and the flow bench, with each variant.
    On the extracted cells and the shortened line of entry 55 the same gap reads 3.867 ns at
    that crossing and the routed generator's least gap at ff_cold 1.704 ns (make crossings and
    make flow on commit 50de069).

## The I/Q pair

50. **dout lost a decision in the pair at tt** (review F5's row `decision_sign`). The first run
    of the pair (bench dc at tt, the working tree before this fix) counted one dout of the
    opposite sign to the held v2: Q at −0.5 FS, decision 204, v2 = −280 mV. The loop equations'
    one-step residual shows that both DACs took −1, and a rerun of the window with y_q saved
    shows the comparator deciding −1 in the gap and y steady at 0 V when g2 rose. dout's flop
    missed it: ngspice crossed g2's rise in two steps of 389 and 387 ps, and the slave kept its
    old state. The lost decision moved Q's mean by 1/256 (err_neg 2.34 % against 1.56 %) and the
    agreement row to 0.78 % FS. Reruns up to decision 206 record it right at reltol = 1e-4
    (2.5 times the CPU) and at chgtol = 1e-15 (1.8 times); both keep all 206 decisions of I and
    Q's first 186.
    Cause: ngspice's default charge tolerance, 1e-14 C, lies above the charge of the flop's
    storage nodes (1 to 2 fF at 1.8 V), so their truncation error never limited the step; the
    junction estimate of entry 47 had only raised that charge. Fix: `.option chgtol=1e-15` in the
    whole-modulator benches' shared sources (`benches/bench_sources.inc`: dc, sine, startup and
    crosstalk). Runs: dc at tt (before), the three reruns of the window, dc at ff_cold and sine
    at tt (after; verification notes). The comparator's own small errors (review F12) moved
    too: decision 187 of the same record, taken −1 on a v2 of +5.5 mV at the default tolerance,
    comes out +1 on +5.3 mV in both reruns, so some of them are the integration's.
51. **The pair costs nearly three channels a clock** (review P3). The plan counted the pair's
    transient at twice a channel's. At tt the pair took 746 Newton iterations and 138 time
    points a clock against one channel's 711 and 134, but 2.29 s of CPU a clock against 0.86 s
    (2.7 times): ngspice's device load per iteration is 2.36 ms against 0.91 ms for twice the
    devices, most likely the larger working set leaving the caches. With the charge tolerance of
    entry 50 both cost about 1.9 times more. A command bench runs its simulations one after
    another, so the dc bench at a corner now costs about as much as the sine record, or more at
    the cold corners, and ends after it. Not mended: nothing in the pair's netlist is spare, and
    the +0.25 FS record must stay on the single channel; the run-time row in signoff/pending
    gives the figures. Runs: dc at tt (before entry 50's fix), the window reruns, dc at ff_cold.

## The decimator pair

52. **The decimator pair draws more than the plan's 40 µW** (review P4). The first flow run
    built its clock tree from clkbuf_16, and its clock group alone read 52.7 µW at the fast
    corner with the flow's default activity (130 µW in all, the gated word clock counted at the
    full rate). With clkbuf_4 (22.6 µW there), the routed pair read 52.7 µW at tt with the
    activity of its own replay over 4096 clocks of the sine record. Its parts at tt: the 48
    integrator flops at 6.4 MHz 17.7 µW (their clock pins alone about 12.5 µW), the 64 comb and
    word flops 5.8 µW, the five control flops 1.7 µW, the clock network 13.0 µW and the adders
    and subtractors 14.5 µW. The plan had counted 0.3 µW a flop for the 48 and left the rest to
    data, combs and tree. Three changes, each measured on a whole flow run:
    - the tree from clkbuf_4 instead of clkbuf_16 (above);
    - no insertion-delay balancing between the two clock domains, and clkbuf_2: 18 buffers
      instead of 30, the clock network 13.0 → 7.6 µW, 47.3 µW in all. The domains meet only
      across half a cycle, so the balancing bought nothing;
    - acc3 gated into the combs only in the cycle that clocks a word: 44.9 µW.
    Tried and not kept: a denser 100 µm die (45.0 µW) and the flow's area script for ABC
    (46.9 µW). Still missed by 4.9 µW and listed in signoff/pending. The three 8-bit integrators
    a channel at 6.4 MHz, which the ±1 input and the Hogenauer form fix, cost 17.7 µW before any
    adder or tree. Runs: flow/cic.py and the replay's power at tt on each variant.
53. **The gate-level check read every cycle as a mismatch** (bench cic_flow). Icarus 13 gives 1
    for `$isunknown` of a concatenation of nets even when every bit is known. Fix: the replay
    finds x and z with the reduction `(^{valid, word_i, word_q}) === 1'bx`; one planted wrong
    word and one wrong valid in a copy of the trace read 2 mismatches.
54. **A relative work folder put a flow run under FLOW_HOME.** The flow runs make in the kit's
    flow folder, so a relative WORK_HOME landed there, and the run's own reports were missing
    where the script looked. The script failed as it should, and the stray folder was removed.
    Fix: flow/orfs.py makes the work folder absolute.

## The comparator's decision and the logic's cells

55. **The logic's cells were faster than the kit's** (review F13). The kit's SPICE of the hd
    cells has neither junctions nor wiring, and the junction estimate of entry 47 put
    dlygate4sd3_1 at 0.43 ns at tt against 0.54 to 0.56 ns in the kit's Liberty, which is
    characterised on the extracted cells. Fix: the cells are extracted by Magic from the kit's
    own layouts at build time (sdm/hd_cells.py, capacitance only, copies in build/), and
    tests/test_hd_cells.py holds the delay cell within 10 % of the Liberty (0.576 and 0.578 ns
    against 0.543 and 0.557 ns at 0.053 ns input transition and 3.38 fF). On these cells the old
    line (D1 = two sd3 and an sd1, D2 = six sd3) read 4.03 ns of non-overlap at tt and a
    1.52 ns bottom-plate delay at ss_hot. The line became D1 = sd3 + sd1 and D2 = four sd3.
    Tapping pc at the first sd3 of D2 cut its lag after p2d to 0.31 ns at ss_cold, so a
    dlygate4sd1 was added before pc's gate: lag 0.53 to 0.74 ns, lead 1.24 to 1.73 ns over the
    four corners, every gap 1.72 to 3.87 ns at the corners and crossings, routed least gap
    1.704 ns at ff_cold. Runs: phases at the four corners, make crossings and make flow on
    commit 50de069.

56. **The comparator seemed to decide against v2 of a few mV** (review F12). The CI run of
    33bac02 counted 4 of 765 decisions at tt against the held v2 (|v2| up to 3.4 mV), inside
    decision_sign's old 20 mV margin. With that commit's settings at tt the −0.5 FS record
    decides 116, 155 and 202 against −2.10, −0.59 and +3.36 mV, and the +0.5 FS record decides
    100 against +1.96 mV. ngspice crossed the StrongARM's evaluation in steps of up to 250 ps,
    and v2 at its inputs fell to half within 0.3 ns. Reruns of the −0.5 FS record to decision
    205 at reltol = 1e-4 and at chgtol = 1e-15 hold v2 until the latch resolves and decide
    every decision with the sign of v2. The 8 to 9 mV kickback through OTA2's output comes
    about 0.6 ns after pc, once the latch has resolved, and is gone 20 ns into Φ1. Cause: the
    integration, not the comparator. Fix: none in the circuit, because entry 50's charge
    tolerance already removes them (the dc bench at tt on 65dcb8f has no decision against its
    v2 at any size). The comp bench now drives the comparator from int2 (ota2, its CMFB and
    int2_caps) and reads its resolution, 0.0066 to 0.012 mV over the corners, about its
    bisection's step. It needed a time-point grid across the tested decision: with 2 ns steps it
    read 0.36 mV at ff_cold. decision_sign counts beyond that resolution at its own corner, on
    v2 read just before pc rises, because v2 in Φ1 differs from v2 in the gap by up to 0.4 mV.
    Errors of the old size would not matter to the loop: the model at tt peaks at 45.90 dB with
    no comparator offset and at 46.10 to 46.18 dB with ±0.36 or ±3.4 mV. The new bench's first
    cut set its decision-time input at the trip read in v2 ±10 mV of v1, and under mismatch
    OTA2's own offset moved v2 off c1 v1 by more than that: sample 1 of three at tt never
    decided, so comp_offset had no value. Fix: the decision-time run centres v1 on the trip
    found in v1. Runs: dc at tt on 65dcb8f, the two records at 33bac02's settings and the
    reruns, comp at the four corners and three mismatch samples at tt, the model at tt.
57. **pc's timing was held by no row** (review F15). The phases bench printed pc's lead over
    p1 and its lag after p2d, but no row bound them, and nothing tied netlist/logic.spice to
    logic/sdm_logic.sv: a one-token slip of pc's gate onto a later tap of the delay line passed
    every logic check. Fix: the phases bench runs in the sign-off at every corner with the
    project rows pc_lead (at least 1 ns) and pc_lag (at least 0.3 ns, p2d's switches off before
    the comparator starts), the crossings carry the same rows, tests/test_logic_netlist.py
    compares the two files instance by instance, and the slip is the planted fault pc_early
    (pc's gate on l5 instead of lc: pc_lead 0.61 ns at ff_cold and 0.80 ns at tt on a patched
    copy at commit e3b6859).

## The drawn core's top cell

58. **The drawn top could not be checked as one block** (review F17). layout/int1.py wrote the
    top cell int1 with no label of its own, so its extraction had no ports, and
    netlist/int1.spice left out the bias cell that the drawn top holds. Only the three leaves
    were held to DRC and LVS, each alone, so a pin moved by one track at a shared edge passed
    every check. Fix: the top labels each of its 26 ports on a leaf's edge pin, the int1 wrapper
    holds the bias cell, and signoff/int1.toml lists the top with that wrapper and its leaves as
    its schematic. Before the labels, its lvs read "the port vdd has no label on a drawn shape
    of the top cell". The planted fault vbp_pin_shifted (ota1's vbp line 1 um above the bias
    cell's pin) fails lvs:int1 while both leaves still match. Runs: `signoff run
    signoff/int1.toml` on commit 2f4a52a, 79 devices and 26 ports match, no DRC violation.
    With the bias cell moved into the wrapper, gres, ota1_settle and dc at tt read the same g
    (0.012723), the same settling error (4.4e-04 %) and the same 256 decisions in each of the
    three dc records as on the commit before it. In the CI run of f031bc0 every row is met as
    before at every corner.
