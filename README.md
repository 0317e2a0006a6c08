# bafresonator_sdm

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator IP on
SKY130 for one I or Q channel of a narrowband receiver's baseband: 200 kHz band, 6.4 MHz clock
(OSR 16), 1.8 V, at most 250 uA. Full scale is a 1.0 V differential reference from the bench
(vrefp 1.4 V, vrefn 0.4 V about vcm 0.9 V). Its loop is a double-delay resonator: two delaying
integrators share a local feedback g = Cg/Cint1 = 1/78 that moves the noise-transfer zeros off DC
to their optimum, NTF(z) = 1 - 2z^-1 + (1+g)z^-2 (Chang and Dung, "Resonator-based multi-stage
sigma-delta modulator for wideband applications with improved dynamic range", Electronics
Letters, 2004, equation (4)); the second integrator is damped by Cd = Cint2/13.

Status: the whole modulator runs on transistors at every corner, with its first integrator drawn:
bias, ota1 and the int1_caps array are laid out (`layout/int1.py`), pass DRC (KLayout deck and
Magic) and LVS (netgen), and every bench that uses them simulates their extracted netlists; the
second integrator, comparator, DACs and logic are still schematics. The real-number model
(`model/sdm_model.sv`, Verilator) takes its parameters from block runs at each corner and
carries the SNDR rows; the logic has its synthesisable RTL (`logic/sdm_logic.sv`), a
self-checking bench around the model, an Icarus reset test and a pass through the kit's stock
OpenROAD flow. Both configurations end in `SIGNOFF PASS` in the CI run below. The datasheet is
`doc/datasheet.md` (generated). Still open: the run-time budget (`signoff/pending`).

## Block diagram

    xp,xn ─Cs1─►[ int1: ota1 + int1_caps ]── v1 ─Cs2─►[ int2: ota2 + int2_caps ]── v2 ─►[ comp ]── y ─►[ logic ]── dout
                 ▲  -y·Vref (dac, on Cs1)   │           ▲ -y·Vref (dac, Cdac2)     │   StrongARM      │  dout = y on Φ2↑
                 │                          │           └ -Cd·v2 (damping, 1/13)   │   + SR latch     │
                 └─────── -Cg·v2 (resonator, Cg:Cint1 = 1:78, crossed) ────────────┘                  │
      clk ─►[ logic: non-overlap Φ1 Φ1d Φ2 Φ2d, reset release ]── phases to every switch ◄─────────────┘
      ibias ─►[ bias ]── vbn vbnc vbp vbpc to both OTAs

    v1[n+1] = v1 + b1 (x - y) - gr v2          b1 = 12/78, gr = 1/78
    v2[n+1] = (1 - eps2) v2 + c1 v1 - b2 y     c1 = 13/13, b2 = 4/13, eps2 = 1/13
    y = sign(v2)

One block a file in `netlist/` (bias, ota1, int1_caps, ota2, int2_caps, dac, comp, logic; the
wrappers int1, int2 and the top sdm only connect them); the drawn core's klayout.db script is
`layout/int1.py`. Benches are plain ngspice decks in `benches/`; the product's measurement
scripts are in `sdm/`; the error budget is `budget/budget.py`; the real-number model is in
`model/`, the logic's RTL and benches in `logic/`, its flow in `flow/`.

## The drawn core

![The drawn core: int1_caps, ota1 and bias abutting](doc/img/int1_core.png)

`layout/int1.py` (klayout.db, run by `make layout`) draws the three leaves of the first integrator
from the kit's layers and writes each as its own GDS, plus a top cell `int1` in which they abut:
int1_caps (96.0 × 118.0 µm, 11 328 µm²), ota1 (65.0 × 38.4 µm, 2 515 µm²) and bias (23.4 × 38.4 µm,
908 µm²), 184.4 × 118.0 µm over all. Every wire between two leaves is a pair of met2 pins that
meet at the shared edge, so signoff, which extracts each leaf alone, leaves no wire out.

- **int1_caps** (picture below): 2 × 91 cap_mim_m3_1 units of 3.4 × 3.4 µm (Cint1 78, Cs1 12, Cg 1
  a side) in a 15 × 16 array at 5.5 µm pitch with a ring of 58 dummy units (both plates on vss);
  the n half is the p half mirrored about the centre line; in each half Cg sits at the centre
  and the 12 Cs1 units point-symmetric about it, so Cs1's and Cint1's centroids sit on Cg. Top
  plates (met4) on the summing and top-plate nodes; Cint1's top plates joined on met4, Cs1's and
  Cg's on met5 straps; bottom-plate wires of Cs1 and Cg on met2 under Cint1's met3 bridges (the
  output), away from the summing node; the summing node leaves on met4 through slots in the vss
  ring and reaches ota1 between vss met2 shields, over vss met1 and under vss met3. The switches
  stand in a row under each half with the phase bus outside them.
- **ota1**: input pair 2 × 8 fingers interdigitated ABBAABBA by finger pairs, fold sources 2 × 12
  and output sinks AABBBBAA, each row with end dummies and mirrored about the core's centre line;
  the SC CMFB's eight capacitors are the same 3.4 µm MIM units; clocks and vcm run on met4 above
  the vss rail.
- **bias**: its mirror rows with end dummies (MN0 and MNB interdigitated ABBA), the kit's metal-1
  jumper res_generic_m1 between the ports ibias and vbn drawn with its marker layer.

![The int1_caps array](doc/img/int1_caps.png)

`signoff run signoff/int1.toml` (kind analog, the CI run below) judges the three leaves alone:
zero DRC errors in the KLayout deck and in Magic's full rules, an LVS match (netgen: 34, 35 and
10 devices), extraction with capacitance only, and the locked row `ota1_pm_drawn` on the extracted
netlists at every corner; its planted layout fault `cg_via_missing` (Cg's top-plate via4 left
out, `tests/faults/cg_via_missing.patch`) fails LVS. The abutted top cell `int1` is not listed
in any configuration (a listed parent would hide its leaves' layouts); its DRC was run once with
a configuration of its own, not in CI: no error in either deck. Both pictures are generated by
`make layout-png` (`layout/png.py`).

**Coupling onto the summing nodes** (extracted, printed by `gres`'s post script `sdm/coupling.py`
from each run's netlist; the same in every run, since it is one drawing): from v2-driven nets
(v2p, v2n and Cg's bottom plates) 0.078 fF onto each of sump and sumn (0.3 % of Cg's 25.2 fF),
from x and from the DAC lines 0.000 fF, from Cs1's bottom plates (x in Φ1, the DAC in Φ2) 0.84 fF
(the fringe of neighbouring top plates; it moves x into v1 in Φ1 and back out in Φ2, a feed-in of
0.28 % of b1 to int2, not a change of g). Every unit also carries about 1.44 fF of its met4 plate
over its met3 plate beside the MIM, the same in every unit, so the ratios keep.

## The model

`model/sdm_model.sv` is a real-number SystemVerilog loop, one sample a clock, that reads as the
loop equations with the circuit's errors (its header gives them in full):

    y[n]    = sign(v2[n] - vos)                               y[0] = +1 (the reset state)
    v1[n+1] = v1 + step(b1 (x - y) - gr v2 - eps1(v1) v1; sr1, tau1, tw) + n1
    v2[n+1] = v2 + step(c1 v1 - b2 y - eps2(v2) v2; sr2, tau2, tw) + n2
    eps_i(v) = eps_i + kin_i (1/A_i(v) - 1/A_i0)              the leak grows as the gain falls with swing
    step(d)  = slew at sr, then settle with tau, within the window tw
    n1, n2   = Gaussian, var 4kT(ΣCs)/Cint^2 + kin^2 sn/(4 tau)  (an ESTIMATE; seeded)

The bench `model` (`sdm/modelbench.py`) runs, at the corner that signoff gives and through its
netlist (so the drawn int1 is extracted there too), the block decks that set every parameter
(`sdm/blockruns.py`): `gres` (b1, gr, c1, b2, eps1, eps2), `ota1_dc` and `ota2_dc` (gain at mid
swing and least), `ota1_settle` and `ota2_settle` (slew rate and time constant of the Φ2 step,
window), `comp` (offset, nominal run), `ota1_noise` and `ota2_noise` (input noise density at
1 MHz from .noise, an estimate; output limits) and `capunit` (the MIM unit at the corner, times
each capacitor's unit count in the netlists). It writes them to `params.txt` beside its result
and runs the model at 65536 samples, −8 … −1 dBFS in 0.5 dB steps, tone at bin 331 (32.3 kHz:
3rd and 5th harmonics in band), each amplitude averaged over 8 tone phases, and prints
`sndr_peak_db`. No parameter is typed in; a missing figure fails the bench. The dc bench runs
the same block decks beside its three transients and the model on the same inputs from the same
reset state: `agree_pct`. OTA2's least gain, taken over ±0.8 V, is applied from 0.5 V of swing
on (pessimistic). `make model` builds the model with Verilator; `tests/test_model.py` checks that
with ideal parameters it gives sdm/loop.py's decisions sample for sample, that each error moves
the SNDR as the error budget says, and that a missing or garbled parameter file fails.

## The logic and its flow

`logic/sdm_logic.sv` is the RTL of `netlist/logic.spice`: the generator's delay cells, gates and
drivers are instances of the same sky130_fd_sc_hd cells, marked dont_touch; the release and dout
flops are always_ff. `logic_tb` (`logic/tb/logic_tb.sv`, Verilator, the cells as timed stand-ins
with the typical Liberty's delays) runs the logic around the model and counts failures of phase
order, non-overlap order, complements, the release on a Φ1 fall (rst_n released at nine points
of the clock, a short reset, a cancelled release), dout = y one Φ2 later and dout held at 0 under
reset. `logic_reset` (Icarus, the kit's own cell models) fails on any unknown output after reset.
`flow/run.py` (bench `flow`) runs the kit's stock OpenROAD flow (slow corner ss_100C_1v60, fast
ff_n40C_1v95, 5 % derate), checks that the 28 generator cells come out untouched, times each
corner alone on the routed database, and simulates the routed generator (hd cells, each net with
its SPEF capacitance) driving the real int1, int2 and comparator at ff_cold: the least phase gap,
held to 1.5 ns by the project's row `flow_gap` (second review, case 2).

## Results

Figures are from `signoff run` in the CI run of commit dc6c46e (`bash .ci/run` on a clean clone,
empty HOME; signoff's spec/values.csv and the bench logs; the commit after it changes documents,
plots and the datasheet's generator only; CI on it, commit d9bd35e, gave the same values.csv
for both configurations, exit 0 in 102 minutes), except where a row names another run. Its last lines: `SIGNOFF PASS int1: 6 passed`
(signoff/int1.toml) and `SIGNOFF PASS sdm: 3 passed` (signoff/sdm.toml: every row met, the
stretch row printed, the three planted faults caught). Only a `SIGNOFF PASS` is signed off.
`doc/datasheet.md` holds every row at every corner from the same run (generated by
`make datasheet`). **model** marks a figure of the real-number model with its parameters from
block runs at that corner; **extracted** marks a figure whose bench simulates bias, ota1 and
int1_caps from their extracted layout (Magic, capacitance only) with every other cell of that
bench extracted too; **extracted int1** marks one whose bench also uses blocks that are still
schematics (int2, comparator, DACs, logic): signoff's own table calls those "met on the
schematic", and its notes name the schematic cells (never bias, ota1 or int1_caps). The
**schematic** column gives the same bench on the schematics (`signoff sim ... --schematic` at
each corner, the drawn leaves without wire loads) where it was run, else the first cut's CI run
(schematics with estimated wire loads, before the drawn core), marked †. Corners: tt 1.8 V 27 C;
ss_cold 1.7 V −40 C; ss_hot 1.7 V 85 C; ff_cold 1.9 V −40 C.

| figure (bench) | limit | source | tt | ss_cold | ss_hot | ff_cold | schematic tt / ss_cold / ss_hot / ff_cold |
|---|---|---|---|---|---|---|---|
| resonator g, signed (gres) | 0.0118–0.0139 | extracted int1 | 0.012722 | 0.012735 | 0.012726 | 0.012705 | 0.012801 / 0.012802 / 0.012793 / 0.012795 |
| g over 20 mismatch samples at tt (gres) | 0.0118–0.0139 | extracted int1 | 0.012701–0.012736 | | | | 0.012781–0.012831 † |
| OTA1 phase margin in its Φ2 network (ota1_ac; also int1.toml's ota1_pm_drawn) | ≥ 60° | extracted | 98.4 | 107.5 | 105.1 | 93.6 | 103.7 / 115.2 / 112.4 / 96.8 |
| OTA1 least gain over ±0.5 V (ota1_dc) | ≥ 50 dB | extracted | 69.6 | 71.0 | 68.4 | 68.6 | 69.6 / 70.6 / 68.2 / 69.1 |
| OTA1 settling error, 0.318 V step (ota1_settle, int2 as load) | ≤ 0.2 % | extracted int1 | 5.1e-4 | 4.6e-3 | 4.4e-4 | 9.5e-5 | 1.3e-4 / 6.9e-4 / 6.3e-5 / 3.1e-4 |
| eps1, leak of int1 (gres) | — | extracted int1 | 6.1e-5 | 5.0e-5 | 6.2e-5 | 6.9e-5 | 5.6e-5 / 4.8e-5 / 5.9e-5 / 6.0e-5 |
| eps2, damping of int2 (gres) | — (1/13 designed) | extracted int1 | 0.0774 | 0.0773 | 0.0773 | 0.0775 | 0.0774 / 0.0773 / 0.0773 / 0.0774 |
| c1, int2's gain on v1 (gres) | — (1 designed) | extracted int1 | 0.9989 | 0.9990 | 0.9984 | 0.9988 | 0.9989 / 0.9989 / 0.9983 / 0.9989 |
| bitstream mean error at +0.5 FS, 256 decisions (dc) | ≤ 3 % FS | extracted int1 | 1.56 | 1.56 | 1.56 | 2.34 | 1.56 at tt |
| bitstream mean error at −0.5 FS, 256 decisions (dc) | ≤ 3 % FS | extracted int1 | 1.56 | 1.56 | 1.56 | 2.34 | 1.56 at tt |
| supply current while converting, IBIAS included (dc) | ≤ 250 uA at tt | extracted int1 | 125.4 | 121.1 | 128.9 | 126.2 | 117.2 at tt |
| start-up: clocks until both output CMs stay within 50 mV (startup) | ≤ 64 | extracted int1 | 8.7 | 7.2 | 8.7 | 9.2 | 8.2 / 6.7 / 8.2 / 8.2 † |
| SNDR of a 1024-decision sine record, −3.5 dBFS at 31.25 kHz (sine) | ≥ 40 dB at tt | extracted int1 | 42.0 | | | | 42.1 at tt (below) |
| OTA2 phase margin in its Φ2 network (ota2_ac) | ≥ 45° | schematic | 95.5 | 108.6 | 100.3 | 92.6 | |
| OTA2 least gain over ±0.8 V (ota2_dc, design bench `make design`) | ≥ 50 dB (plan) | schematic † | 63.9 | 63.3 | 57.0 | 63.9 | |
| comparator offset, sigma over 20 mismatch samples at tt (comp) | reported | schematic | 4.89 mV | | | | 5.55 mV † (before the reset input) |
| int1_caps area (int1_area) | reported | drawn | 11 328 µm² | | | | |
| peak SNDR in 200 kHz, 65536 samples, 8 phases (model) | ≥ 45 dB (stretch 50) | model | 45.90 at −2.5 dBFS | 46.09 | 46.07 | 46.07 | error budget (model arithmetic): 45.36 dB with every error at its worse end |
| model against transistors, largest bitstream-mean difference over −0.5, +0.25, +0.5 FS (dc) | ≤ 1.5 % FS | model and extracted int1 | 0.00 | 0.78 | 0.00 | 0.78 | |
| logic bench failures (logic_tb, around the model, 755 clocks, 12 releases) | 0 | RTL | 0 (runs once) | | | | |
| unknown outputs after reset (logic_reset, Icarus, 1210 checks) | 0 | RTL | 0 (runs once) | | | | |
| routing and antenna violations (flow) | 0 | routed logic | 0 | | | | |
| worst setup / hold slack, 5 % derate, slow and fast Liberty (flow) | ≥ 0 ns | routed logic | 2.841 / 69.54 (fast / slow corner) | | | | |
| least phase gap of the routed generator, ff_cold, real int1, int2 and comparator loads (flow, project row) | ≥ 1.5 ns | routed logic, extracted int1 | 1.555 (p1db rise to p2b fall) | | | | 1.71 (phases.sp, 80 fF loads) |

The schematic dc figures at tt are one `signoff sim ... dc --corner tt --samples 0 --schematic`
run (run-time run below); the schematic sine figure is one `signoff sim signoff/sdm.toml sine
--corner tt --samples 0` run made while the leaves were being drawn (their schematics without
wire loads). The dc mean errors move in steps of one decision in 256 (0.78 % FS); the ideal loop
from the same reset state gives 1.56 % FS at ±0.5 FS, and ff_cold's 2.34 % is one decision more.
The supply current rises by 8 µA at tt with extraction: 8 µA is about 0.7 pF charged through
1.8 V each clock, the size of the drawn wiring on the switched nets (int1_caps alone has 0.27 pF
of extracted capacitance on its phase nets); not separated further.

![Spectrum of the transistor sine record at tt](doc/img/sine_tt_spectrum.png)

The spectrum above is the CI run's sine record at tt (extracted int1), plotted by
`sdm/plot_spectrum.py` (generated file, periodic Hann as the SNDR script); sndr_db = 42.03 dB, counting every in-band bin but DC
0–1 and the tone ± 1 (review F1). The ideal loop (`sdm/loop.py`) from the same reset state and
tone phase gives 44.8 dB. A 1024-decision record's SNDR moves by several dB with the tone's phase:
over eight phases at bin 5 of 1024 the ideal loop gives 43.6 to 47.3 dB (`make budget`, section 5,
model), so the sine row is a coarse check of the transistor loop and the model carries SNDR. Noise
of this clocked circuit is not in a transient run (ngspice's devices are silent there); the
model's and the budget's kT/C and OTA noise figures are estimates.

![Model SNDR against amplitude at each corner](doc/img/model_sndr_amplitude.png)

The model bench's sweep at each corner in the same CI run (model; parameters from that corner's
block runs, `params.txt` beside each result; plotted by `doc/datasheet.py`, generated file). The
peaks, 45.90 to 46.09 dB at −2.5 dBFS, sit 0.4 to 0.6 dB under the noiseless ideal loop's 46.44 dB:
the error budget with the same circuit figures gave 45.77 to 46.01 dB (model arithmetic). The
margin to the 45 dB row is 0.9 dB at tt. With the planted fault `cd_uncrossed` (Cd sampling its
own side, eps2 = −1/13) the same bench reads 39.10 to 39.24 dB.

**Run time (finding R9).** The CI run of commit dc6c46e (`bash .ci/run`, 8 cores) took 99 minutes
of wall time and 559 CPU minutes (the drawn core's CI run, commit 631054f: 77 and 382; the first
cut's: 50 and 270): signoff/int1.toml 16 s; in signoff/sdm.toml the longest bench is the sine
record at tt, 65 minutes of wall time, which signoff started 26 minutes in (it takes the rows in
the locked file's order); the dc bench took 37 to 49 minutes a corner (three transients and the
model's block decks each), the model bench 8 to 9 minutes a corner, the flow 5 minutes, the
planted faults 7 minutes. Whole-modulator seconds a clock, the dc bench at tt (three parallel
runs of 302 clocks each), schematic and extracted run side by side on the 8-core machine (6
simulations of theirs and 2 others at once): **2.37 s of CPU a clock on the schematics, 3.22 s
with the extracted int1 leaves** (+36 %; 12.3 and 16.7 minutes of wall time). Against the plan's
1.2 s a clock the budget is **missed**, and listed in `signoff/pending`; most of the cost is the
sky130_fd_sc_hd phase logic, and extraction adds about 500 wire capacitors. The 30-minute aim is
missed, the 120-minute limit held; on a 2-core machine the 559 CPU minutes would not fit in 120
minutes.

## Commands

Set up and run the main job (the whole modulator on transistors at the typical corner, a -3.5 dBFS
tone at 31.25 kHz; prints the bitstream mean `mean_fs` and `sndr_db`):

    make setup demo

Pass the tests (unit tests of the scripts and the model, the list of what is still open, the
drawn core's GDS from `layout/int1.py`, the model's binary, then `signoff run` on every
configuration in `signoff/`: `int1.toml`, the drawn leaves alone, and `sdm.toml`, the whole
specification):

    make check

`.ci/run` installs what the checks use and runs `make check`.

## Tools this project needs

- **signoff** (`/usr/local/bin/signoff`): the project's sign-off. It runs the benches at the
  corners of the locked limits (`signoff/sdm.limits.toml`, a copy of the shared lock) and holds
  each figure to the specification. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF
  OPEN` means every failure is on `signoff/pending`, the one list of unmet rows and parts not
  built yet.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130_fd_pr devices, cap_mim_m3_1,
  sky130_fd_sc_hd cells), Python 3 with numpy and scipy (pytest for the tests, matplotlib for the
  plots).
- KLayout's Python module in `$PYTHON_EXE` (the layout script and its pictures); Magic and netgen,
  which signoff runs for DRC, LVS and extraction.
- Verilator 5 (the model and the logic bench; a C++ compiler with coroutines), Icarus Verilog 12
  or later (the reset test), and OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD
  (the logic's flow).

## Documents

- `doc/datasheet.md`: the datasheet: pins, conditions, every row at every corner with its source
  and the run that made it, the model's parameters and the main plots (generated by
  `make datasheet RUN="..."` from a whole signoff run, `doc/datasheet.py`).
- `doc/budget.md`: the error budget (generated by `make budget`; model arithmetic, not a circuit),
  with the 45 dB row's worst case and its margin at each corner.
- `doc/design_review.rst`: the project's review document: the review table, one row a
  design-review finding (R1–R10 of the plan's review, F1–F4 of the first cut's) with its test or
  run and result, and the cases of the second review of the plan.
- `doc/failures.md`: each design failure met, with cause and fix.
- `doc/img/`: the plots that the README shows (generated).
