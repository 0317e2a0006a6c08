Design review
=============

The project's one review document: the review table (the design review of the plan, findings R1
to R10, the design review of the first cut, F1 to F4, of the drawn core, the model and the
logic, F5 to F11, of the plan for the Q channel and the decimator, P1 to P6, and of the comparator's decision, the
logic's cells and the records, F12 to F16, of the drawn top cell, F17, and of the documents' claims, F18), each finding with the test or run in
this project that answers it and its result; then the cases of the second review of the plan.

Review table
------------

Figures of R rows are from the first cut's schematics (before the first integrator was drawn) or
from the model where the row says so: those of rows' benches come from the first cut's CI run of
``signoff run signoff/sdm.toml`` (``make check`` on a clean clone); those of the design benches
ron, phases and ota2_dc, and eps2 under mismatch, from ``signoff sim`` runs of the same netlists at
the corners named. F rows name their own runs. The README's results table carries the current
figures, extracted where the first integrator is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 24 36 36

   * - id
     - finding
     - test or run
     - result
   * - R1
     - OTA2's gain gives almost no leakage; the leak formula was wrong
     - ``budget/budget.py`` (model): the loop without and with the damping capacitor; the leak formula ε = ΣCin/(Cint·A) is the one it uses; ``gres`` prints eps2 of the built int2
     - model (``make budget``, eight tone phases averaged since F2): 44.4 dB peak without Cd, 46.4 dB with Cd = Cint2/13, 46.2–46.5 dB for ε2 of 3–8 % at the peak amplitude; schematic: eps2 = ``gres`` eps2 = 0.0774 at tt, 0.0774–0.0775 at the four corners, 0.0773–0.0777 over 20 mismatch samples at tt
   * - R2
     - no bench gave the model its leakage
     - ``gres`` prints eps1 and eps2 from ± presets (least-squares fit of the per-cycle decay)
     - schematic: eps1 = 6.0e-5 at tt (5.9e-5 to 7.0e-5 at the corners); eps2 as in R1
   * - R3
     - g measured as a magnitude is blind to a crossing slip
     - ``gres`` prints g signed, g = −(Δv1/Δv2step)·(Δv2/Δv1step); the planted fault ``cg_uncrossed`` (tests/faults/cg_uncrossed.patch) must fail ``spec:g_corners``
     - schematic: g = +0.01280 at tt, +0.01279 to +0.01280 at the four corners, +0.012781 to +0.012831 over 20 mismatch samples (limits 0.0118–0.0139); with the fault g is negative (g = −0.0128 at all four corners, so ``spec:g_corners`` fails under the fault (signoff faults check))
   * - R4
     - the g budget left out OTA2's gain error on c1
     - ``ota2_dc`` (design bench, gain over ±0.8 V) and c1 from ``gres``
     - schematic: ``ota2_dc`` least gain over ±0.8 V: 63.9 / 63.3 / 57.0 / 63.9 dB at tt / ss_cold / ss_hot / ff_cold (≥ 50 dB); c1 = 0.9980–0.9988 from ``gres``
   * - R5
     - no reset
     - rst_n in logic: a TG across each Cint, dout flop cleared, phases keep running, release by one flop (sky130_fd_sc_hd__dfrtp_1, cleared by rst_n) clocked on p1's fall; ``phases`` prints ``rst_release_ok``; ``dc`` and ``sine`` count decisions from the release (they print ``t_release_ns``)
     - schematic: ``phases``: rst_release_ok = 1 at all four corners, rst falls 0.25–0.48 ns after p1 falls; ``dc``: release at 4805 ns at every corner, 256 decisions counted from it
   * - R6
     - start-up bench's ramp and origin
     - ``startup``: 1 µs ramp of vdd with references, vcm, input CM and ibias, clock running, rst_n at cycle 40, counted from the ramp's start, judged at the end of each phase
     - schematic: 8.2 / 6.7 / 8.2 / 8.2 clocks at tt / ss_cold / ss_hot / ff_cold (limit 64; CMFB sized for ≤ 30)
   * - R7
     - TG switches at vcm sit at threshold at ss_cold, 1.7 V
     - all integrator and CMFB switches are lvt TGs with L = 0.5 µm; ``ron`` sweeps each switch size over 0.4–1.4 V at every corner, results beside the devices in int1_caps and int2_caps
     - schematic, ss_cold: worst 24.7 kΩ (1/1 µm, vcm switches of 25 fF caps), 3.8 kΩ (6/6 µm, summing node); a regular-Vt TG measured 196 kΩ there
   * - R8
     - holding cmfb at a transient's value leaves the operating point undefined
     - ``ota1_dc``, ``ota1_ac``, ``ota2_ac``, ``ota2_dc`` search the held cmfb level (bisection until the CM has been seen on both sides of vcm, then false position; at most 30 operating points) until the output CM is vcm ± 10 mV at each output level, print it, and quit with an error when not reached (checked with a forced miss)
     - schematic: CM within 0.004 mV of vcm at every corner
   * - R9
     - no run-time budget
     - the whole-modulator transient's seconds per clock at tt, measured on the dc and sine runs
     - first cut: about 1.8 s of CPU a clock at tt (sine: 1092 clocks in 32.2 CPU minutes); with int1 drawn, the dc bench at tt on the loaded 8-core machine: 2.37 s a clock on the schematics, 3.22 s with the extracted int1 leaves (README, run time): over the 1.2 s budget, listed in signoff/pending; the dc bench ran its three inputs in parallel (one run at a time since the I/Q pair, P3) and the sine run is one record at tt; CI with the model, logic and flow (commit dc6c46e): 99 minutes, 559 CPU minutes on 8 cores
   * - R10
     - the settling bench's step was smaller than the loop's
     - ``budget/budget.py`` (model) gives the largest Δv1 at the peak-SNDR amplitude; ``ota1_settle`` steps at least 1.1 times that
     - model (``make budget``, since F2): largest Δv1 0.273 V → bench step ≥ 0.300 V; schematic: ``ota1_settle`` steps 0.318 V, error 3.1e-5 / 2.2e-4 / 6.3e-5 / 3.1e-5 % at tt / ss_cold / ss_hot / ff_cold (limit 0.2 %)
   * - F1
     - the SNDR script leaves in-band noise out: at bin 5 of 1024 it dropped bins 0–7, 8 of the 33 in-band bins
     - ``sdm/spectrum.py`` counts every in-band bin, the DC lobe (bins 0–1) and the tone ± 1 at their neighbours' density; ``tests/test_spectrum.py``: a two-level record of a tone plus white noise of known power (each decision +1 with probability (1 + x)/2), expected SNDR computed analytically, at the sine bench's size (1024, bin 5, 400 seeds averaged) and at 65536 (bin 331); the sine bench at tt; the ideal loop over eight tone phases (``make budget``, section 5)
     - test: 6.39 dB against 6.49 dB expected (tolerance 0.25 dB; the old script read 7.67 dB, half the noise would read 9.5 dB): passes; on the ideal loop the old script read 0.38 dB above a count of every bin but DC 0–1 and the tone ± 1 (64 phases). Schematic, ``signoff sim signoff/sdm.toml sine --corner tt --samples 0``: sndr_db = 42.12 dB (limit 40 dB; bias, ota1 and int1_caps as they stood while being drawn, int1_caps without its estimated wire capacitors); the script before F1 reads 43.06 dB on the same record; the ideal loop from the same reset state and tone phase 44.8 dB. Model: a 1024-decision record's SNDR moves from 43.6 to 47.3 dB with the tone's phase, so the sine row is a coarse check and the model carries SNDR (README)
   * - F2
     - the error budget's combined row is not the worst case, and its method is noisier than the margin it judges
     - ``budget/budget.py`` (``make budget``, ``doc/budget.md``; model arithmetic): every SNDR averaged over eight tone phases; each error's in-band power against the nominal run on the same inputs; every error at its worse end together, g inside 0.0118–0.0139 (gain and settling errors included) and both ends of g and ε2 in every pairing; the 45 dB row at each corner with the schematic's error sizes (README table's CI run, ``ota2_dc`` design bench; mismatch ends and comparator offset from tt's 20 samples, applied at every corner)
     - model: combined worst case 45.36 dB at −2.5 dBFS (g 0.0139, ε2 0.0844), margin +0.36 dB: holds; at the corners with schematic figures 45.73 / 45.93 / 45.90 / 45.77 dB at tt / ss_cold / ss_hot / ff_cold, margins +0.73 / +0.93 / +0.90 / +0.77 dB: holds at every corner. The method's resolution is 78.8 dB under the signal
   * - F3
     - reset leaves the first decision undefined: the comparator decides on OTA2's offset under rst, and the loop equations took sign(0), one decision out of step with the records
     - ``comp`` takes rstb: a series nfet cuts the StrongARM's tail and a third NAND input forces the SR latch to y = 1 while rstb is low (every instance updated: sdm, and the comp, gres, ota1_settle and ota2_ac benches); ``sdm/loop.py`` starts from v1 = v2 = 0 with y[0] = +1; ``sdm/record.py`` reads that forced decision as decision 0 at t_release + 0.5 T and fails a record in which it is not +1; ``tests/test_record.py`` builds wrdata records from the loop's bits with the logic's fastest and slowest timing and reads them back; ``comp``, ``dc`` and ``startup`` at tt
     - test: record.py gives loop.py's bits (dc and sine records, both timings), refuses a record without the forced decision, a truncated one and one without release; the previous reader fails it. Schematic at tt: ``comp`` rst_y_ok = 1 (y forced high, yb low with an input that decides y = 0; y kept through the release's p2; next p1 decides), offset 0.00 mV nominal, decision 0.56 / 0.70 ns (rise / fall) at 10 mV, 0.74 uA; ``comp`` at ss_cold, ss_hot and ff_cold: rst_y_ok = 1, decision 0.46–0.90 ns over the four corners (0.54–0.86 ns before the tail cut); ``dc``: err_pos 1.562 %, err_neg 1.562 % FS, idd 117.08 uA, the three bitstream means (−0.48438, +0.24219, +0.48438) equal to the ideal loop's from the same reset state, the first 19 / 7 / 34 decisions identical; ``startup``: 8.2 clocks
   * - F4
     - two document folders, doc and docs; R5 named a two-flop synchroniser where logic has one flop
     - one folder, ``doc/``: the budget, the failure notes and the plots moved there, the review table joined to the cases in this document; every path updated (README, Makefile, ``sdm/plot_spectrum.py``, ``budget/budget.py``); R5 corrected
     - a recursive grep for the old folder's path (docs and a slash, .git left out) finds nothing; ``python3 -m pytest -q`` passes
   * - F5
     - the agreement row cannot tell a right model from a wrong one: with ε2 negated, ε2 = 0 or c1 = 0.7 the three 256-decision means are unchanged
     - the dc transients save the held v1 and v2 of every decision; ``sdm/trajectory.py`` compares them with the model's states on the same inputs from the same reset (noise estimate off), up to the first differing decision; the project row ``trajectory`` (``dc.traj_rms_pct`` ≤ 2 %) at every corner; ``tests/test_trajectory.py`` holds the model with ε2 negated and with c1 = 0.7 against the row on the dc bench's own tt records (``tests/cases/dc_records_tt.txt``)
     - extracted int1, ``signoff sim`` of dc at tt: 0.28 to 0.59 % with the model's own parameters (first differing decision 42 to 100); on the same records ε2 negated reads 17 to 55 %, c1 = 0.7 28 to 54 %, ε2 = 0 16 to 32 %, b2 10 % low 23 to 35 %, gr doubled 6 to 24 %: both test cases fail the row as they must; CI: 1.65 % at tt, 2.68 % at ss_cold, 1.16 % at ss_hot, 2.88 % at ff_cold (commit cbc35af; bb863a0 read 0.59, 1.28, 1.76 and 2.82 %): missed at ss_cold and ff_cold, where int1 took about 0.1 % more or less of the input than the model's b1 (failure notes, entry 48); with the charge tolerance of entry 50 (the I/Q pair) 0.63, 0.35, 0.28 and 1.63 % at the four corners (dc at each corner, working tree; the README gives the CI run's figures): met, and no longer in signoff/pending
   * - F6
     - the Icarus reset test cannot fail on a missing reset
     - ``logic/tb/logic_reset_tb.sv``: clock held low from time 0 with rst_n low, checkpoints before any edge, values checked (rst = 1, rstb = 0, dout = 0 under reset; phases and pc as the zero-delay models give them; dout = y after release); the planted logic fault ``logic_no_reset`` (both flops without their asynchronous reset) in signoff/sdm.toml, failing ``spec:logic_reset``
     - RTL: 0 of 1368 checks on the design; 58 on the patched copy (5 unknown, 53 wrong); the old test read 0 on the same copy; CI: logic_reset 0 on the design and the planted fault ``logic_no_reset`` caught (faults 4 of 4), commit cbc35af
   * - F7
     - the model never sees a comparator offset
     - the model bench runs the comparator deck with the kit's mismatch switched on and seed 1 (the first sample of ``comp_offset``) at its corner (``sdm/blockruns.py``, ``COMP_SEED``); the parameter file names the draw; the dc and sine benches keep the nominal comparator, because their transistor records have no mismatch
     - schematic comparator, seed 1 at tt: 0.89 mV; CI: the model bench's draw in the CI run of cbc35af: 0.89 mV at tt, 0.81 mV at ss_cold, 1.22 mV at ss_hot, 0.56 mV at ff_cold; peak SNDR 45.88 to 46.16 dB with it
   * - F8
     - the datasheet's source column is typed in
     - ``doc/datasheet.py`` reads each bench's cells from its runs' own ``cells.spice`` (signoff marks every cell that Magic extracted) and fails when a bench's runs disagree; the status column keeps signoff's verdict and the source column names the schematic cells
     - the datasheet generated from the CI run of cbc35af: each row names the cells extracted and the schematic ones
   * - F9
     - the crossings were never run
     - ``make crossings`` (``benches/crossings.toml``, ``benches/crossings.py``): each block's shortest bench at ff 85 C 1.7 V, ss −40 C 1.7 V with res and cap low, ff −40 C 1.9 V with res and cap high, sf and fs at −40 C 1.7 V; ``doc/crossings.md``
     - run on commit cbc35af (the logic's cells with their junction estimate): one miss, no failed run: the non-overlap from p1d to p2 reads 4.013 ns at sf −40 C 1.7 V against the plan's 4 ns (3.609 ns before the junction estimate), listed in signoff/pending as ``crossing:sf_cold_lv``; the one mend tried (D2's last cell a size smaller: 3.62 ns there) took the routed generator's least gap at ff_cold to 1.56 ns against its hard 1.5 ns and was not kept (failure notes, entry 49); least margins elsewhere: OTA2 gain 55.6 dB at ff 85 C 1.7 V (plan figure 50 dB), the gaps 1.87 ns at ff −40 C 1.9 V (doc/crossings.md gives each figure)
   * - F10
     - the main job takes an hour and CI most of its limit
     - block decks cut without moving their figures (step limits, KLU, a faster CMFB search; verification notes); the dc transients release after 12.6 clocks instead of 30.6; the dc and model block decks and the dc transients run at a lower scheduling priority than the sine record; the README's main job is three 128-decision DC records beside the model; simulator options and a leaner logic studied and measured
     - CI of bb863a0: 56.0 minutes and 342 CPU minutes (82 and 467 before); CI of cbc35af: 68.2 and 383, with other simulations beside it in its first 25 minutes; the sine record is the floor (52 to 64 minutes); ``make demo`` 7.6 minutes; the aim of 30 minutes and 200 CPU minutes is missed and listed in signoff/pending (``runtime-budget``)
   * - F11
     - the transistor loop may be worse than the model that carries the SNDR rows
     - the sine bench prints the model's SNDR on the record's own input; ``make sine-long`` (4096 decisions at tt) against the model; the mechanism found: the comparator decided on p1's rise inside a kick of v2 that repeated the previous decision (failure notes, entry 43), mended by the comparator clock pc in the non-overlap gap; the project row ``decision_sign`` at every corner
     - CI of cbc35af: the sine record at tt 45.34 dB, the model on the same input 43.27 dB (the same 115 decisions first); ``make sine-long`` on the circuit of bb863a0: 46.37 dB against the model's 44.11 dB, no decision against the held v2; ``decision_sign`` 0 at every corner (2 at ff_cold in the CI of bb863a0: dout's flop lost the decision across one long time step, mended by the logic's junction estimate, failure notes, entry 47)
   * - P1
     - a first integrator one bit short escapes the planted-fault patterns
     - sinc³ by 4 with 8-bit registers; ``cic_tb`` checks every word against a direct convolution with the impulse response, every integrator against its running sum modulo 2⁸, and runs 320 equal decisions (all ones, all zeros) from reset and after one opposite bit, after 0 to 3 alternating bits, so that a run starts at every decimation phase; the planted fault ``cic_short_integrator`` makes the first integrator 7 bits
     - RTL, the fault's run in the CI run of e96077a (``failures = 9320``): the register check fails from decision 131 of the dc record; the words fail in the dc record and in 8 of the 16 directed runs, exactly one of the two runs (from reset, after one opposite bit) at each of the four starting phases; the sine record's first integrator stays within ±63 and catches nothing. The fault is caught at every phase
   * - P2
     - decimating by 8 loses 1 dB once the droop is taken out
     - sinc³ by 4 to 1.6 MS/s; ``cic_tb`` prints the words' SNDR with the droop divided out beside the bitstream's on the same −2.5 dBFS record (``sdm/cic.py``, tested in ``tests/test_cic.py``)
     - model (ideal loop) and RTL, ``cic_tb`` in the CI run of e96077a: bitstream 46.38 and 46.45 dB, words 46.26 and 46.36 dB (I and Q), a loss of 0.09 to 0.12 dB against the plan's 0.05 dB; droop −0.02, −0.16 and −0.63 dB at 32, 100 and 200 kHz
   * - P3
     - the run-time budget was broken and the pair's bench uncosted
     - the dc bench's ±0.5 FS records are one transient of the pair from one reset (``benches/dc_iq.sp``, I at +0.5 FS, Q at −0.5 FS), its +0.25 FS record the single channel's; every command bench (dc, sine, model, iq) runs its simulations one after another (``sdm/decks.py`` run_all, ``tests/test_decks.py``); dc prints ngspice's counts a clock for the single channel and for the pair; the README gives CI's minutes and the run folders' times
     - schematic with int1 extracted, dc at tt: the pair 746 iterations, 138 time points and 2.29 s of CPU a clock, one channel 711, 134 and 0.86 s: the pair costs 2.7 channels a clock, not two (failure notes, entry 51); with the charge tolerance of entry 50, CI of 41beb92: 50.9 minutes and 273.6 CPU minutes; the sine record 1607 iterations and 383 time points a clock, ran from minute 1.5 to 46.0; the dc bench's runs (the pair 1425 to 1733 iterations a clock) ended at 39.5 to 47.1 minutes, at tt and ff_cold up to 1.1 minutes after the record (85fe9a9: 41.4 minutes, dc at ff_cold 0.7 after it): the sine record no longer ends last by itself, and the miss is in signoff/pending (``runtime-budget``)
   * - P4
     - the decimator's power budget was below its flops' clock power
     - by 4 with 8-bit registers: 48 integrator flops at 6.4 MHz; the combs and words on a gated clock at 1.6 MHz (the kit's dlclkp on the inverted clock); ``flow/cic.py`` prints the flow's own estimate and OpenSTA's power at tt with the activity of the routed netlist's replay; project row ``cic_power`` (≤ 40 µW)
     - routed logic, ``cic_flow`` in the CI run of e96077a: 44.9 µW at tt after three attempts (52.7, 47.3, 44.9 µW; failure notes, entry 52), the flow's default-activity estimate 97.6 µW at its fast corner; missed and listed in signoff/pending
   * - P5
     - the pair's Φ1 skew figure could not fail
     - dropped, no row: both generators take clk through their own wire (the kit's met3, 9 Ω and 20 fF each) from one pin; the model's matching takes no skew; the design notes give the 0.5 ns that would bring the image rejection to 70 dB
     - no figure; the design notes say that skew is not modelled
   * - P6
     - "each channel's DC gain is exactly 1/FS" was false
     - reworded in the design notes and the datasheet: the transfer is the same in both channels and slightly compressive at DC; the dc bench reads both channels of the pair from one run
     - whole modulator with int1 extracted, CI of 41beb92: I at +0.5 FS reads 0.48438 and Q at −0.5 FS −0.48438 at all four corners, 1.56 % FS each, the model's means on the same inputs equal (agreement 0.00 % FS)
   * - F12
     - no row could see the comparator's errors at their size
     - ``comp`` drives the comparator from int2 (ota2 with its bias, CMFB and int2_caps, int1's Cg branch) and prints ``resolution_mv``, the least \|v2\| decided right after either previous decision, with a time-point grid of 50 ps across the tested decision; the dc bench runs that deck at its own corner and ``decision_sign`` counts decisions against v2 read just before pc rises beyond that resolution (``dc.margin_mv``); the 33bac02 errors rerun at reltol 1e-4 and chgtol 1e-15 (failure notes, entry 56); the model at tt with a comparator offset of the old errors' size; the test records regenerated from the dc bench at tt
     - schematic, ``comp`` on the h2 branch of this issue: 0.0095 / 0.0086 / 0.0066 / 0.012 mV at tt / ss_cold / ss_hot / ff_cold, about the bisection's step; the 33bac02 errors (decisions 116, 155, 202 of −0.5 FS and 100 of +0.5 FS at tt) were the integration's: at reltol 1e-4 and at chgtol 1e-15 every decision has v2's sign and the kickback (8–9 mV) comes after the latch has resolved; model at tt: 45.90 dB peak with no offset, 46.10–46.18 dB with ±0.36 or ±3.4 mV, so the loop tolerates errors of that size; in the CI run of 45fe38f ``decision_sign`` reads 0 at every corner against the resolution that the dc bench read at its own corner (the README's results table), and a comparator deck with three mismatch samples at tt found and fixed a bench fault (failure notes, entry 56). The trajectory misses that the finding quoted were closed before this review by entry 50's charge tolerance (failure notes, entry 48); the row is met at every corner
   * - F13
     - the logic's cells were faster than the kit's own
     - ``sdm/hd_cells.py`` extracts the kit's cell layouts with Magic (capacitance only) from copies in build/hd_cells at build time, checks every cell's pins and devices against the kit's SPICE, and every bench that simulates the logic includes the result (not committed); ``tests/test_hd_cells.py`` holds dlygate4sd3_1's SPICE delay at tt to the kit's Liberty within 10 %; phases, the flow's gap simulation and ``make crossings`` rerun; the delay line mended (failure notes, entry 55)
     - dlygate4sd3_1 at 0.053 ns input transition and 3.38 fF: 0.576 / 0.578 ns extracted against the Liberty's 0.543 / 0.557 ns (the junction estimate 0.425 / 0.430 ns); on the old line the extracted cells gave 4.03 ns of non-overlap at tt and a 1.52 ns bottom-plate delay at ss_hot; the line became D1 = sd3 + sd1, D2 = four sd3, pc through an sd1 after the first sd3 of D2: every gap 1.72–3.87 ns at the corners and crossings (sf −40 C 1.7 V 3.867 ns, so ``crossing:sf_cold_lv`` left pending), bottom-plate delays 0.62–1.16 ns, window ≥ 73.1 ns, routed least gap 1.704 ns at ff_cold (``make crossings`` and ``make flow`` on commit 50de069, doc/crossings.md)
   * - F14
     - two locked rows stood nowhere
     - ``signoff/pending`` lists the undrawn blocks under the keys ``int2`` and ``comp``, each naming its limits file and locked row, until their configurations exist
     - CI prints both rows; they go when the next issue draws the blocks and adds signoff/int2.toml and signoff/comp.toml
   * - F15
     - pc's timing was held by no row, and nothing tied the netlist to the RTL
     - the phases bench in signoff/sdm.toml with the project rows ``pc_lead`` (at least 1 ns) and ``pc_lag`` (at least 0.3 ns) at every corner, the same rows at the crossings; ``tests/test_logic_netlist.py`` compares netlist/logic.spice with logic/sdm_logic.sv instance by instance (cell and the net of every pin, with mutated copies of either file); the planted fault ``pc_early`` (pc's gate on l5 instead of lc, aimed at ``spec:pc_lead``)
     - on a patched copy at commit e3b6859, pc_lead reads 0.61 ns at ff_cold and 0.80 ns at tt; in the CI run of 45fe38f both rows are met at the four corners (figures in the README's results table) and the faults check catches ``pc_early`` (6 of 6 faults); at the five crossings (``make crossings`` on commit cb9ccf1, doc/crossings.md) pc_lead reads 1.24–2.39 ns and pc_lag 0.53–1.04 ns
   * - F16
     - records disagreed
     - each figure given once, from one named run: pc's lead and lag in the README's results table (the CI run), which the design notes, the verification notes and the logic's netlist refer to; failure note 43 names the circuit its own figures came from (bb863a0); the trajectory offset of pending's old row is gone with the row (failure note 48 keeps its own fit); the README quotes the int1 verdict line of the CI run it names, with the lock beside the clone
     - read in the README, the design notes, the verification notes, failure note 43 and the logic's netlist
   * - F17
     - the drawn top was never checked
     - ``signoff/int1.toml``: the top, its ports labelled on the leaves' edge pins, to DRC and LVS against the int1 wrapper with bias; fault ``vbp_pin_shifted``
     - CI of f031bc0: no DRC error, 79 devices and 26 ports match; fault caught
   * - F18
     - documents claimed the undamped NTF, no tone
     - README and datasheet: zeros at radius 0.967, tone named; ``budget/budget.py``, loop as built, 8 phases
     - 46.44 dB at bin 331, 44.85 at 619, 44.44 at 661

Second review of the plan
-------------------------

Cases found by reading the plan and the specification, without simulation. Each case that held
for the plan is entered here, briefly, with what this project did about it.

Case 1: the SNDR tones put the third harmonic out of band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both tones of the plan (bin 701 of 65536 for the model, bin 11 of 1024 for the transistor sine
record, about 68.5 kHz) put the third harmonic at about 206 kHz, just above the 200 kHz band, so
neither SNDR row could see the odd distortion that a fully differential circuit makes (slewing,
OTA compression, switch resistance). The case held.

Done: the transistor sine bench (``benches/sine.sp``) uses bin 5 of 1024 (31.25 kHz): its 3rd
and 5th harmonics (93.75 and 156.25 kHz) are in band and counted. The error budget
(``budget/budget.py``) and the model bench (``sdm/modelbench.py``, row ``sndr_peak``) use bin
331 of 65536 (32.3 kHz): 3rd and 5th harmonics at 97 and 162 kHz, in band.

Case 2: nothing checks the non-overlap of the routed clock generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gaps come from delay cells in ``logic``, which will also go through the stock OpenROAD flow;
the flow may remove, resize or add buffers on the phase paths, and setup or hold slack does not
measure the gap between two output phases. The modulator benches simulate the hand-written
netlist, so a routed generator with overlapping phases would pass every row. The case held.

Done: the hand-written generator is checked by the design bench ``benches/phases.sp`` at every
corner (gaps at least 1.5 ns at ff_cold). The RTL (``logic/sdm_logic.sv``) instantiates the
generator's gates, delay cells and drivers as the same sky130_fd_sc_hd cells, marked dont_touch;
``flow/run.py`` (bench ``flow``) runs the kit's stock OpenROAD flow on it, fails when any of those
28 cells is missing, of another type, or has anything added on its nets, and simulates the routed
netlist (hd cells, each net with its SPEF capacitance) driving the real int1, int2 and comparator
at ff_cold. The project's row ``flow_gap`` holds the least gap to at least 1.5 ns: 1.555 ns
(p1db rise to p2b fall) in the helper's run of ``signoff sim`` with the drawn int1 extracted; the
README names the CI run's figure.
