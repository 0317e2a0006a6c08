# bafresonator_sdm

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator IP on
SKY130 for one I or Q channel of a narrowband receiver's baseband: 200 kHz band, 6.4 MHz clock
(OSR 16), 1.8 V, at most 250 uA. Full scale is a 1.0 V differential reference from the bench
(vrefp 1.4 V, vrefn 0.4 V about vcm 0.9 V). Its loop is a double-delay resonator: two delaying
integrators share a local feedback g = Cg/Cint1 = 1/78 that moves the noise-transfer zeros off DC
to their optimum, NTF(z) = 1 - 2z^-1 + (1+g)z^-2 (Chang and Dung, "Resonator-based multi-stage
sigma-delta modulator for wideband applications with improved dynamic range", Electronics
Letters, 2004, equation (4)); the second integrator is damped by Cd = Cint2/13 (eps2 = 1/13),
which moves the zeros inside the unit circle to radius 0.967, so the built loop's NTF has the
zeros of z^2 - (2 - eps2)z + 1 - eps2 + g; the formula above is the undamped loop's.

The whole modulator runs on transistors at every corner, alone and as the I/Q pair of a
receiver (`netlist/sdm_iq.spice`: two whole channels sharing supply, clock, reset, references
and vcm). Its first integrator (bias, ota1 and the int1_caps array) is drawn; the three leaves
and the top cell that joins them pass DRC and LVS, and the leaves are simulated from their
extraction in every bench; int2, the comparator, the DACs and the
logic are still schematics (the logic from the kit's hd cells as Magic extracts them from the
kit's own layouts at build time). A
real-number model takes its parameters from block decks at each corner, is held against the
transistors state by state, carries the SNDR rows and gives the pair's I/Q matching. The logic
has synthesisable RTL, a self-checking bench, a reset test and a pass through the kit's OpenROAD
flow, and so has the CIC decimator pair that turns the two bitstreams into 8-bit words at
1.6 MS/s. In the CI run below, signoff/int1.toml ends in `SIGNOFF PASS` and signoff/sdm.toml in
`SIGNOFF OPEN`: every row of the specification is met at every corner, and `signoff/pending`
holds the decimator pair's power against the plan's budget (a project row), CI's run-time aim
and the two blocks not drawn yet.

## Block diagram

    xp,xn ─Cs1─►[ int1: ota1 + int1_caps ]── v1 ─Cs2─►[ int2: ota2 + int2_caps ]── v2 ─►[ comp ]── y ─►[ logic ]── dout
                 ▲  -y·Vref (dac, on Cs1)   │           ▲ -y·Vref (dac, Cdac2)     │   StrongARM      │  dout = y on Φ2↑
                 │                          │           └ -Cd·v2 (damping, 1/13)   │   + SR latch,    │
                 └─────── -Cg·v2 (resonator, Cg:Cint1 = 1:78, crossed) ────────────┘   clocked by pc  │
      clk ─►[ logic: non-overlap Φ1 Φ1d Φ2 Φ2d, comparator clock pc, reset release ]── to every switch
      ibias ─►[ bias ]── vbn vbnc vbp vbpc to both OTAs

    v1[n+1] = v1 + b1 (x - y) - gr v2          b1 = 12/78, gr = 1/78
    v2[n+1] = (1 - eps2) v2 + c1 v1 - b2 y     c1 = 13/13, b2 = 4/13, eps2 = 1/13
    y = sign(v2)

The comparator decides in the non-overlap gap before Φ1 (pc rises after Φ2d ends and at least
1 ns before Φ1, the rows pc_lag and pc_lead below), on a v2 that is held and settled. One block a file in `netlist/` (bias, ota1, int1_caps, ota2,
int2_caps, dac, comp, logic; the wrappers int1 (bias, ota1 and int1_caps, as drawn), int2, the
top sdm and the pair sdm_iq only connect them); the drawn core's klayout.db script is `layout/int1.py`. Benches are plain ngspice decks in `benches/`; the
product's measurement scripts are in `sdm/`; the error budget is `budget/budget.py`; the
real-number model is in `model/`, the logic's and the decimator pair's RTL and benches in
`logic/`, their flows in `flow/` (`run.py` and `cic.py`).

The I/Q pair (`netlist/sdm_iq.spice`) places two whole channels; only the supply, clock, reset,
references and vcm are shared, each over an estimated 200 µm wire:

    xip,xin ──►[ sdm (I): its own bias, logic, DACs ]── dout_i, y_i
    xqp,xqn ──►[ sdm (Q): its own bias, logic, DACs ]── dout_q, y_q
    clk, rst_n, vrefp, vrefn, vcm, vdd, vss shared; ibias_i and ibias_q, 10 µA each

The decimator pair (`logic/cic_iq.sv`, two `logic/cic.sv`) takes both bitstreams on clk's rise
and gives one word a channel every four clocks, flagged by one valid pulse:

    dout_i ─►[ cic (I): 3 integrators at 6.4 MHz ─► 3 combs at 1.6 MHz ]── word_i[7:0] ─┐
    dout_q ─►[ cic (Q): 3 integrators at 6.4 MHz ─► 3 combs at 1.6 MHz ]── word_q[7:0] ─┴─► valid
    clk, rst_n ─►[ two-flop reset synchroniser, divide-by-4 counter, gated word clock at clk's fall ]

    word = Σ h[j] x[n-j], h = 1 3 6 10 12 12 10 6 3 1 (sinc³ by 4), −64…+64 LSB for −1…+1 FS

## Results

Figures from `signoff run` in the CI run of commit f031bc0 (`bash .ci/run` on a clean clone with
an empty HOME and the shared folder beside it, 8 cores: signoff's `spec/values.csv` and the bench
logs). The CI run's last lines: `SIGNOFF PASS int1: 6 passed; not applicable: lef, rebuilt, goals`
(the lock check ran, because the shared lock stood beside the clone) and `SIGNOFF OPEN sdm (not
signed off): ...` (exit 0), with the six planted faults of sdm.toml and the two of int1.toml
caught. Only a `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure stands in
`signoff/pending`.
`doc/datasheet.md` holds every row at every corner from the same run, with the crosstalk of a `make crosstalk` run on the same commit. Sources: **model**, the
real-number model with its parameters from block decks at that corner; **whole modulator, int1
extracted**, a transistor bench of the whole modulator (one channel, or the I/Q pair where the
row says so) in which bias, ota1 and int1_caps are their extracted layout (Magic, capacitance
only), the logic's hd cells are the kit's layouts extracted by Magic, and int2, the comparator
and the DACs are schematics; **extracted**, every cell of the bench extracted; **schematic**;
**RTL**; **routed logic**. Corners: tt 1.8 V 27 C; ss_cold 1.7 V −40 C; ss_hot 1.7 V 85 C;
ff_cold 1.9 V −40 C.

| figure (bench) | limit | source | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| peak SNDR in 200 kHz, 65536 samples, 8 tone phases (model); tone at 32.3 kHz (bin 331 of 65536); with a tone near 60 kHz the loop peaks below 45 dB | ≥ 45 dB (stretch 50) | model | 45.93 | 45.98 | 45.91 | 45.85 |
| SNDR of a 1024-decision sine record, −3.5 dBFS at 31.25 kHz (sine) | ≥ 40 dB at tt | whole modulator, int1 extracted | 46.99 (model on the same input: 43.27) | | | |
| bitstream mean error at +0.5 FS, 256 decisions, I of the pair (dc) | ≤ 3 % FS | I/Q pair, int1 extracted | 1.56 | 1.56 | 1.56 | 1.56 |
| bitstream mean error at −0.5 FS, 256 decisions, Q of the pair (dc) | ≤ 3 % FS | I/Q pair, int1 extracted | 1.56 | 1.56 | 1.56 | 1.56 |
| model against transistors, largest bitstream-mean difference over three inputs (dc) | ≤ 1.5 % FS | model and whole modulator | 0.00 | 0.00 | 0.00 | 0.00 |
| model against transistors, RMS state difference before the first differing decision (dc, project row) | ≤ 2 % | model and whole modulator | 0.76 | 0.46 | 0.32 | 1.98 |
| decisions against the v2 they were taken on (read just before pc rises) beyond the comparator's resolution, three records (dc, project row) | 0 | whole modulator, int1 extracted | 0 | 0 | 0 | 0 |
| comparator resolution: least \|v2\| decided right after either previous decision, on int2's outputs (the comp deck that dc runs; decision_sign's margin) | reported | schematic | 0.0095 mV | 0.0086 mV | 0.0066 mV | 0.012 mV |
| comparator decision time at 10 mV on int2's outputs, pc to y (the comp deck that dc runs) | reported | schematic | 0.85 ns | 1.16 ns | 1.06 ns | 0.71 ns |
| supply current while converting, IBIAS included, one channel at +0.25 FS (dc) | ≤ 250 µA at tt | whole modulator, int1 extracted | 126.5 | 122.2 | 128.3 | 127.4 |
| supply current of the pair, both IBIAS included (dc, printed) | reported | I/Q pair, int1 extracted | 253.1 | 244.5 | 256.7 | 255.0 |
| image rejection of the pair at 32.3 kHz, least of five pairs of gres mismatch draws (iq, project row) | ≥ 60 dB at tt | model | 68.16 (gain error 0.0037 dB, phase error 0.037°) | | | |
| start-up: clocks until both output CMs stay within 50 mV (startup) | ≤ 64 | whole modulator, int1 extracted | 8.7 | 7.7 | 8.7 | 8.7 |
| resonator g, signed (gres) | 0.0118–0.0139 | int1 extracted, int2 schematic | 0.012723 | 0.012736 | 0.012727 | 0.012705 |
| g over 20 mismatch samples at tt (gres) | 0.0118–0.0139 | int1 extracted, int2 schematic | 0.012702–0.012737 | | | |
| OTA1 phase margin in its Φ2 network (ota1_ac; int1.toml's ota1_pm_drawn) | ≥ 60° | extracted | 98.4 | 107.5 | 105.1 | 93.6 |
| OTA1 least gain over ±0.5 V (ota1_dc) | ≥ 50 dB | extracted | 69.6 | 71.0 | 68.4 | 68.6 |
| OTA1 settling error, largest step (ota1_settle, int2 as load) | ≤ 0.2 % | int1 extracted, int2 schematic | 4.4e-04 | 4.9e-03 | 3.8e-04 | 1.9e-04 |
| OTA2 phase margin in its Φ2 network (ota2_ac) | ≥ 45° | schematic | 95.5 | 108.6 | 100.3 | 92.6 |
| comparator offset, σ over 20 mismatch samples at tt, on int2's outputs (comp) | reported | schematic | 4.95 mV | | | |
| comparator offset that the model takes, mismatch draw seed 1 (model's comp deck) | reported | schematic | −4.65 mV | −3.38 mV | −5.29 mV | −3.82 mV |
| int1_caps area (int1_area) | reported | drawn | 11328 µm² | | | |
| logic bench failures (logic_tb, around the model) | 0 | RTL | 0 (runs once) | | | |
| unknown or wrong outputs under reset (logic_reset, Icarus) | 0 | RTL | 0 (runs once) | | | |
| routing and antenna violations (flow) | 0 | routed logic | 0 | | | |
| worst setup / hold slack, slow and fast Liberty, 5 % derate (flow) | ≥ 0 ns | routed logic | 1.852 / 72.976 | | | |
| least phase gap of the routed generator at ff_cold, real loads (flow, project row) | ≥ 1.5 ns | routed logic, int1 extracted | 1.643 (pc's lead over p1 1.366 ns, lag after p2d 0.449 ns) | | | |
| comparator clock ahead of p1, pc rising to p1 rising (phases, project row) | ≥ 1 ns | schematic, hd cells extracted | 1.728 | 1.237 | 1.434 | 1.282 |
| comparator clock after p2d, p2d falling to pc rising (phases, project row) | ≥ 0.3 ns | schematic, hd cells extracted | 0.740 | 0.641 | 0.666 | 0.527 |
| decimator pair bench failures: words against the direct convolution, valid, integrators against their running sums (cic_tb, around two models) | 0 | RTL | 0 (runs once) | | | |
| decimators' SNDR, −2.5 dBFS tone, 65536 decisions of the ideal loop: bitstream → words with the droop divided out, I and Q (cic_tb, printed) | reported | model and RTL | 46.38 → 46.26, 46.45 → 46.36 dB | | | |
| decimator pair: unknown or wrong outputs under reset (cic_reset, Icarus) | 0 | RTL | 0 (runs once) | | | |
| decimator pair: routing and antenna violations (cic_flow) | 0 | routed logic | 0 | | | |
| decimator pair: worst setup / hold slack, slow and fast Liberty, 5 % derate (cic_flow) | ≥ 0 ns | routed logic | 63.786 / 0.162 | | | |
| routed decimator pair against the RTL on cic_tb's stimulus, clocks that differ (cic_flow, project row) | 0 | routed logic | 0 of 79280 | | | |
| decimator pair's power at tt, activity of its own replay over 4096 clocks (cic_flow, project row) | ≤ 40 µW | routed logic | 44.9 (missed; the flow's default-activity estimate 97.6 at its fast corner) | | | |
| decimator pair's cell area (cic_flow, printed) | reported | routed logic | 5748 µm² in a 120 µm square die | | | |

Open (`signoff/pending`, each with its figure and reason): the decimator pair's power, 44.9 µW
against the plan's 40 µW after three recorded attempts (failure notes, entry 52); CI's run time
against its 30-minute aim; and the two blocks not drawn yet, int2 and the quantiser, whose locked
rows (`signoff/int2.limits.toml`, `signoff/comp.limits.toml`) wait for their configurations. The
crossings (`make crossings` on commit cb9ccf1, doc/crossings.md) meet every bound, the pc rows included, since the
logic's cells are extracted (failure notes, entry 55).

The pair's crosstalk is a long record and runs outside CI (`make crosstalk`, the pair on
transistors at tt with int1 extracted, on commit f031bc0, 79 minutes): with a
−3.5 dBFS tone at 31.25 kHz on I and +0.1 FS on Q, the tone's bins in Q's 1024-decision
bitstream read −139.5 dBFS against Q's own floor of −131.7 dBFS in three bins, so no line is
resolved and any crosstalk lies below about −122 dBc. I's 1056 decisions beside Q are the single
channel's sine record's, decision for decision. The I/Q matching comes from the model and bounds
the mismatch rather than resolving it: its estimate bottoms out near 80 dB at 65536 samples
(design notes).

![Spectrum of the transistor sine record at tt, with the model on the same input](doc/img/sine_tt_spectrum.png)

The sine record at tt from the same CI run (whole modulator, int1 extracted; plotted by
`sdm/plot_spectrum.py` from the run's `records.txt`, generated file): 46.99 dB, counting every
in-band bin but DC 0–1 and the tone ± 1, beside the model on the same input samples from the same
reset state, 43.27 dB (thermal noise estimate off). The two loops take the same 91 decisions,
with held states 1.4 % apart (RMS), then part, so the two figures are two realisations: a
1024-decision record's SNDR moves by several dB with the tone's phase. The 4096-decision record
of `make sine-long` at tt (circuit of commit bb863a0, before the logic's junction estimate and
the charge tolerance) read 46.37 dB against the model's 44.11 dB on its input, with no decision
against the held v2 (verification notes). Noise of this clocked circuit is not in a transient;
the model's kT/C and OTA noise are estimates (.noise).

![Model SNDR against amplitude at each corner](doc/img/model_sndr_amplitude.png)

The model bench's sweep at each corner in the same CI run (model; parameters from that corner's
block runs, the comparator's offset from mismatch draw seed 1; plotted by `doc/datasheet.py`,
generated file). The peak-SNDR rows rest on it (the results table): 0.85 dB over the 45 dB row at
its worst, ff_cold.

Run time: the last CI run, of commit 4f37549 (documents changed only after f031bc0), took 67.0
minutes of wall time and 368.9 CPU minutes on 8 cores (`/usr/bin/time`: real, and user plus
system), with nothing else running; each of the 98 values of its `spec/values.csv`, rounded as
here, stands in this README. Its ngspice counts a clock are within 0.3 % of f031bc0's, but cost
more CPU on this host: the sine record (1092 clocks in one ngspice thread, after its block decks) 1327
Newton iterations and 323 time points a clock at 2.40 s of CPU (1.46 s in f031bc0's run), ending
at minute 49.5 of signoff's run; one channel in dc 1176 to 1437 iterations and 286 to 340 time
points at 2.27 to 2.48 s (1.29 to 1.58 s); the pair 1163 to 1467 and 280 to 346 at 6.69 to
8.22 s (3.86 to 4.40 s). The dc bench's runs ended at 48.3 (tt), 47.6 (ss_cold), 43.7 (ss_hot)
and 51.5 (ff_cold) minutes, and the planted faults took 14.5 minutes after the last bench
(mostly cd_uncrossed's model runs, whose block decks include the comparator on int2's outputs).
The CI run of f031bc0 (sine record 1330 and 324) took 41.2 minutes and 230.9 CPU minutes (the sine
record ended at minute 29.9, the faults 11.2 minutes). With the logic's cells extracted the sine
record takes 17 % fewer iterations a clock than in the CI run of e96077a (1607 and 383), which
took 57.4 minutes and 291.4 CPU minutes. The seconds depend on the host; the counts do not. The
aim of 30 minutes and 200 CPU minutes is missed and listed in `signoff/pending`. `make demo` takes 10
minutes on 3 cores; `doc/verification.md` gives each bench's share.

### Run-time changes, before and after

Each change that made a bench cheaper, with the figures it must keep (g within 2e-5, the same dc
decisions or one apart with the reason, SNDR within 0.3 dB) measured before and after on the same
circuit:

| change | cost before → after | figures before → after |
|---|---|---|
| block decks: a step limit where the deck has no fast edge, the KLU solver, a faster CMFB search (`signoff sim` of each at the four corners, one run at a time) | the model's block decks at tt 575 → 239 s of CPU; gres 122 → 45 s, ota1_settle 143 → 65 s, comp 66 → 22 s at tt | g 0.0127217 → 0.0127226 at tt, 0.0127349 → 0.0127351 at ss_cold, 0.012726 → 0.0127271 at ss_hot, 0.0127051 → 0.0127055 at ff_cold (largest change 1.1e-6); b1, b2, c1 within 5e-5; OTA gains within 2e-4 dB and phase margins within 1e-4°; comparator decision times within 0.1 ps; OTA1's settling error 5.1e-4 → 4.4e-4 % at tt, 4.6e-3 → 4.9e-3 % at ss_cold (limit 0.2 %); noise densities unchanged |
| dc transients released after 12.6 clocks instead of 30.6 (start-up ends by 9.2 clocks; `signoff sim` of dc at tt, both) | 302 → 269 clocks a record | the same 768 decisions but the +0.5 FS record's from decision 193 on; the three bitstream means equal. The 18 clocks of extra settling leave the OTAs' and references' state at the release a little different, and the difference grows in the loop until a decision near the threshold goes the other way |
| the logic's cells with their junction estimate (a design fix, failure notes, entry 47; its cost shown for the record) | at ff_cold 1423 → 1154 Newton iterations a clock (−0.5 FS record, up to decision 101); at tt 698 → 715 (dc) and 712 → 720 (sine), in the CI runs of bb863a0 and cbc35af | a design change, so decisions may move: at tt the three records keep their first 58, 42 and 108 decisions and then differ at decisions near the threshold (the old records had parted from the model at 58, 42 and 100, the new ones follow it for 116, 256 and 100); the bitstream means are equal; the sine record reads 45.34 dB against 47.34 dB, with the model on the same input at 43.27 dB both times (it follows the model for 115 decisions instead of 12); g and every block figure unchanged (their decks have no logic) |
| the charge tolerance chgtol = 1e-15 in the whole-modulator benches (a correctness fix, failure notes, entry 50; its cost shown for the record) | the sine record at tt 720 → 1607 Newton iterations and 133 → 383 time points a clock (CI runs of cbc35af and 85fe9a9); the pair's 219-clock window at tt 746 → 1625 and 138 → 387 | a change of accuracy, so decisions move where the integration had erred: dout's lost decision in the pair is recorded right; the sine record reads 46.99 dB against 45.34 dB, the model on the same input 43.27 dB both times (the loops share 91 decisions, against 115); the trajectory row reads 0.63, 0.35, 0.28 and 1.63 % at tt, ss_cold, ss_hot and ff_cold against 1.65, 2.68, 1.16 and 2.88 %; the bitstream means are equal; the block figures unchanged (their decks keep the default) |

The sine record's SNDR moved by the comparator's new clock (a design fix, failure notes, entry
43), not by a run-time change, so it has no before-and-after pair here.

## Commands

Set up and run the main job: at tt, the I/Q pair on transistors converting +0.5 FS on I and
−0.5 FS on Q, and one channel converting +0.25 FS, 128 decisions each, beside the model on the
same inputs; it prints the bitstream means, their errors, the supply currents of the channel and
of the pair, and the model's agreement:

    make setup demo

Pass the tests: unit tests of the scripts, the model and the logic, the list of what is still
open, the drawn core's GDS, the model's binary, then `signoff run` on every configuration in
`signoff/` (`int1.toml`, the drawn leaves and their top cell, and `sdm.toml`, the whole
specification):

    make check

`.ci/run` installs what the checks use and runs `make check`. `make help` lists every target.
Wall times on this 8-core machine:

| command | what it runs | wall time here |
|---|---|---|
| `make setup` | the Python packages that the scripts and tests import | under a minute |
| `make demo` | the main job (above) | 10 minutes (3 cores) |
| `make check` | the tests (above); what `.ci/run` calls | 41 minutes on 8 cores (CI run above) |
| `make test` | unit tests of the scripts, the model and the logic | 25 seconds |
| `make sim BENCH=name [CORNER=c]` | one bench at one corner (default tt) from whichever configuration lists it; without BENCH it refuses to start | comp 2 min, phases 40 s, ota1_ac 5 s, gres 45 s, startup 3 min, iq 4 min, model 7 min, dc 26 to 29 min, sine 32 min |
| `make sine-long` | the 4096-decision sine record at tt beside the model | 3 hours, measured before the charge tolerance of failure note 50, which makes a clock about 1.9 times dearer |
| `make crosstalk` | the I/Q pair at tt, a tone on I and a DC input on Q: the tone's line in Q's bitstream | 80 minutes |
| `make design` | ron, ota2_dc and phases at the four corners | 10 minutes |
| `make crossings` | each block's shortest bench at the crossings, doc/crossings.md | 7 minutes |
| `make layout`, `make layout-png` | the drawn core's GDS; its pictures | seconds |
| `make model` | the real-number model's binary (Verilator) | 15 seconds |
| `make flow` | the logic through the kit's OpenROAD flow | 5 minutes |
| `make cic-bench` | the decimator pair's Verilator bench and Icarus reset test | 15 seconds |
| `make cic-flow` | the decimator pair through the kit's OpenROAD flow, its routed netlist against the RTL and its power at tt | 2 minutes |
| `make budget` | the error budget, doc/budget.md (model arithmetic) | 6 minutes on 5 cores |
| `make datasheet RUN="..." XTALK_RUN="..."` | doc/datasheet.md from the last whole signoff run and the last `make crosstalk` | seconds |
| `make hd-cells` | build/hd_cells/hd_cells.spice, the logic's cells extracted by Magic from the kit's layouts (generated at build time, not committed; every target that simulates the logic makes it first) | seconds |
| `make help` | every target with its time | |

The benches: signoff/sdm.toml lists gres, ota1_dc, ota1_ac, ota1_settle, ota2_ac, comp, phases,
startup, sine, dc, model, logic_tb, logic_reset, flow, iq, cic_tb, cic_reset and cic_flow;
benches/design.toml ron and ota2_dc;
benches/crossings.toml the crossings' benches; benches/long.toml sine_long and crosstalk;
benches/demo.toml demo. The decks capunit, ota1_noise, ota2_noise and ota2_settle are the model's
block decks and run inside `make sim BENCH=model`; dc.sp, dc_iq.sp (the pair), sine.sp and
crosstalk.sp run inside the dc, sine and crosstalk benches. Every command bench runs its
simulations one after another, since signoff counts it as one core.

## Tools this project needs

- **signoff** (`/usr/local/bin/signoff`): the project's sign-off. It runs the benches at the
  corners of the locked limits (`signoff/sdm.limits.toml`, a copy of the shared lock) and holds
  each figure to the specification. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF
  OPEN` means every failure is on `signoff/pending`, the one list of unmet rows and parts not
  built yet.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130_fd_pr devices, cap_mim_m3_1,
  sky130_fd_sc_hd cells), Python 3 with numpy and scipy (pytest for the tests, matplotlib for the
  plots).
- KLayout's Python module in `$PYTHON_EXE` (the layout script and its pictures); Magic and netgen,
  which signoff runs for DRC, LVS and extraction.
- Verilator 5 (the model and the logic benches; a C++ compiler with coroutines), Icarus Verilog
  12 or later (the reset tests and the replay of the routed decimator), and
  OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD (the flows).

## Documents

- `doc/datasheet.md`: pins, conditions, every row at every corner with its source (read from each
  bench's own run record) and the run that made it, the model's parameters and the main plots
  and the sections of the I/Q pair and the decimator pair (generated by `make datasheet` from a
  whole signoff run and a `make crosstalk` run).
- `doc/design.md`: design notes: the drawn first integrator and the couplings onto its summing
  nodes, the model, the logic and its flow, the I/Q pair, the decimator pair.
- `doc/verification.md`: where each figure comes from, the model against the transistors, and
  where CI's time goes, with the run-time studies.
- `doc/crossings.md`: each block's shortest bench at the crossings of the corner ranges
  (generated by `make crossings`).
- `doc/budget.md`: the error budget (generated by `make budget`; model arithmetic, not a
  circuit), with the 45 dB row's worst case and its margin at each corner.
- `doc/design_review.rst`: the review table, one row a design-review finding (R1 to R10 of the
  plan, F1 to F4 of the first cut, F5 to F11 of the drawn core, the model and the logic, P1 to
  P6 of the plan for the Q channel and the decimator, F12 to F16 of the comparator's decision,
  the logic's cells and the records, F17 of the drawn top cell, F18 of the documents' claims)
  with its test or run and result,
  and the cases of the second review of the plan.
- `doc/failures.md`: each design failure met, with cause and fix.
- `doc/img/`: the plots that the documents show (generated).
