# bafresonator_sdm

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator IP on
SKY130 for one I or Q channel of a narrowband receiver's baseband: 200 kHz band, 6.4 MHz clock
(OSR 16), 1.8 V, at most 250 uA. Full scale is a 1.0 V differential reference from the bench
(vrefp 1.4 V, vrefn 0.4 V about vcm 0.9 V). Its loop is a double-delay resonator: two delaying
integrators share a local feedback g = Cg/Cint1 = 1/78 that moves the noise-transfer zeros off DC
to their optimum, NTF(z) = 1 - 2z^-1 + (1+g)z^-2 (Chang and Dung, "Resonator-based multi-stage
sigma-delta modulator for wideband applications with improved dynamic range", Electronics
Letters, 2004, equation (4)); the second integrator is damped by Cd = Cint2/13.

Status: the whole modulator runs on first-cut transistor schematics at every corner; nothing is
drawn yet, and the real-number model, the logic's RTL and flow are not built (see
`signoff/pending`).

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
wrappers int1, int2 and the top sdm only connect them). Benches are plain ngspice decks in
`benches/`; the product's measurement scripts are in `sdm/`; the error budget is `budget/budget.py`.

## Results

All figures are from the **schematic** (first-cut transistors with junction areas and estimated
wire loads; nothing is drawn or extracted yet). They were made by `signoff run signoff/sdm.toml`
(the CI run `make check`, on a clean clone of this commit, 50 minutes on 8 cores; signoff's
spec/values.csv and the bench logs), except the OTA2 gain row, which is the design bench
`ota2_dc` (`make design`). The model row is the error budget's ideal loop (`make budget`), not a
circuit. Corners: tt 1.8 V 27 C; ss_cold 1.7 V -40 C; ss_hot 1.7 V 85 C; ff_cold 1.9 V -40 C.

| figure (bench) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| resonator g, signed (gres) | 0.0118–0.0139 | 0.01280 | 0.01280 | 0.01279 | 0.01279 |
| g over 20 mismatch samples at tt (gres) | 0.0118–0.0139 | 0.012781–0.012831 | | | |
| eps2, damping of int2 (gres) | — (1/13 designed) | 0.0774 | 0.0774 | 0.0774 | 0.0775 |
| eps1, leak of int1 (gres) | — | 6.0e-5 | 5.9e-5 | 6.2e-5 | 7.0e-5 |
| OTA1 least gain over ±0.5 V (ota1_dc) | ≥ 50 dB | 69.0 | 68.9 | 67.8 | 67.9 |
| OTA1 phase margin in its Φ2 network (ota1_ac) | ≥ 60° | 103.5 | 116.4 | 112.1 | 97.0 |
| OTA1 settling error, 0.318 V step (ota1_settle) | ≤ 0.2 % | 3.1e-5 | 2.2e-4 | 6.3e-5 | 3.1e-5 |
| OTA2 phase margin in its Φ2 network (ota2_ac) | ≥ 45° | 95.4 | 107.0 | 99.9 | 92.7 |
| OTA2 least gain over ±0.8 V (ota2_dc, design bench) | ≥ 50 dB (plan) | 63.9 | 63.3 | 57.0 | 63.9 |
| bitstream mean error at +0.5 FS, 256 decisions (dc) | ≤ 3 % FS | 0.78 | 1.56 | 0.78 | 0.78 |
| bitstream mean error at −0.5 FS, 256 decisions (dc) | ≤ 3 % FS | 0.78 | 0.78 | 0.78 | 0.78 |
| supply current while converting, IBIAS included (dc) | ≤ 250 uA at tt | 117.0 | 113.3 | 121.0 | 117.7 |
| start-up: clocks until both output CMs stay within 50 mV (startup) | ≤ 64 | 8.2 | 6.7 | 8.2 | 8.2 |
| SNDR of a 1024-decision sine record, −3.5 dBFS at 31.25 kHz (sine) | ≥ 40 dB at tt | 42.1 (`signoff sim`, below) | | | |
| comparator offset, sigma over 20 mismatch samples at tt (comp) | reported | 5.55 mV | | | |
| peak SNDR, 65536 samples (model) | ≥ 45 dB | not built (ideal loop in the budget: 46.5 dB) | | | |
| model against transistors, bitstream mean (dc) | ≤ 1.5 % FS | not built | | | |

![Spectrum of the transistor sine record at tt](doc/img/sine_tt_spectrum.png)

The spectrum above and the sine row's figure are one `signoff sim signoff/sdm.toml sine --corner
tt --samples 0` run (schematic, with the comparator's reset state and the SNDR script that
counts every in-band bin, review F1 and F3): sndr_db = 42.12 dB; the script before F1 read
43.06 dB on the same record, and the ideal loop (`sdm/loop.py`) from the same reset state and
tone phase gives 44.8 dB. Plotted by `sdm/plot_spectrum.py` (generated file). A 1024-decision
record's SNDR moves by several dB with the tone's phase: over eight phases at bin 5 of 1024 the
ideal loop gives 43.6 to 47.3 dB (`make budget`, section 5, model), so the sine row is a coarse
check of the transistor loop and the model carries SNDR. Noise of this clocked circuit is not in
a transient run (ngspice's devices are silent there); the budget's kT/C and OTA noise figures are
estimates.

**Run time (finding R9).** A whole-modulator transient costs about 1.8 s of CPU a clock at tt
(the sine run: 1092 clocks in 32.2 CPU minutes, 36.6 minutes of wall time beside other runs;
the dc run: 302 clocks in 10.6 minutes for each of its three parallel runs; both `signoff sim`
runs at tt beside other runs), against the plan's budget of 1.2 s a clock: **missed**, and listed
in `signoff/pending`. Most of the cost is the sky130_fd_sc_hd phase logic (218 MOSFETs with slow
delay-cell edges); KLU and a 10 ns largest step already took 1.7x off. In CI the sine record
(tt only) is the longest run, 44 minutes beside the other benches; the whole of `make check`
took 50 minutes on 8 cores (270 CPU minutes), over the 30-minute aim and under the 120-minute
limit.

## Commands

Set up and run the main job (the whole modulator on transistors at the typical corner, a -3.5 dBFS
tone at 31.25 kHz; prints the bitstream mean `mean_fs` and `sndr_db`):

    make setup demo

Pass the tests (unit tests of the scripts, `signoff run` on every configuration in `signoff/`,
then the list of what is still open):

    make check

`.ci/run` installs what the checks use and runs `make check`.

## Tools this project needs

- **signoff** (`/usr/local/bin/signoff`): the project's sign-off. It runs the benches at the
  corners of the locked limits (`signoff/sdm.limits.toml`, a copy of the shared lock) and holds
  each figure to the specification. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF
  OPEN` means every failure is on `signoff/pending`, the one list of unmet rows and parts not
  built yet.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130_fd_pr devices, cap_mim_m3_1,
  sky130_fd_sc_hd cells), Python 3 with numpy and scipy (pytest for the tests).

## Documents

- `doc/budget.md`: the error budget (generated by `make budget`; model arithmetic, not a circuit),
  with the 45 dB row's worst case and its margin at each corner.
- `doc/design_review.rst`: the project's review document: the review table, one row a
  design-review finding (R1–R10 of the plan's review, F1–F4 of the first cut's) with its test or
  run and result, and the cases of the second review of the plan.
- `doc/failures.md`: each design failure met, with cause and fix.
- `doc/img/`: the plots that the README shows (generated).
