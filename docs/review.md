# Review table

One row for each finding of the design review of the plan (findings R1 to R10), with the test or
run in this project that answers it and its result. Figures are from the schematic (no block is
drawn yet) or from the model where the row says so; each names its run. Runs are `signoff sim
signoff/sdm.toml BENCH --corner C` unless named otherwise.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | OTA2's gain gives almost no leakage; the leak formula was wrong | `budget/budget.py` (model): the loop without and with the damping capacitor; the leak formula ε = ΣCin/(Cint·A) is the one it uses; `gres` prints eps2 of the built int2 | model: 44.4 dB peak without Cd, 46.5 dB with Cd = Cint2/13, flat (46.2–46.5 dB) for ε2 of 3–8 %; schematic: eps2 = RES_EPS2 |
| R2 | no bench gave the model its leakage | `gres` prints eps1 and eps2 from ± presets (least-squares fit of the per-cycle decay) | schematic: RES_EPS12 |
| R3 | g measured as a magnitude is blind to a crossing slip | `gres` prints g signed, g = −(Δv1/Δv2step)·(Δv2/Δv1step); the planted fault `cg_uncrossed` (tests/faults/cg_uncrossed.patch) must fail `spec:g_corners` | schematic: RES_G; with the fault g is negative (RES_FAULT) |
| R4 | the g budget left out OTA2's gain error on c1 | `ota2_dc` (design bench, gain over ±0.8 V) and c1 from `gres` | schematic: RES_R4 |
| R5 | no reset | rst_n in logic: a TG across each Cint, dout flop cleared, phases keep running, release by a two-flop synchroniser on p1's fall; `phases` prints `rst_release_ok`; `dc` and `sine` count decisions from the release (they print `t_release_ns`) | schematic: RES_R5 |
| R6 | start-up bench's ramp and origin | `startup`: 1 µs ramp of vdd with references, vcm, input CM and ibias, clock running, rst_n at cycle 40, counted from the ramp's start, judged at the end of each phase | schematic: RES_R6 |
| R7 | TG switches at vcm sit at threshold at ss_cold, 1.7 V | all integrator and CMFB switches are lvt TGs with L = 0.5 µm; `ron` sweeps each switch size over 0.4–1.4 V at every corner, results beside the devices in int1_caps and int2_caps | schematic, ss_cold: worst 24.7 kΩ (1/1 µm, vcm switches of 25 fF caps), 3.8 kΩ (6/6 µm, summing node); a regular-Vt TG measured 196 kΩ there |
| R8 | holding cmfb at a transient's value leaves the operating point undefined | `ota1_dc`, `ota1_ac`, `ota2_ac`, `ota2_dc` bisect the held cmfb level (30 steps) until the output CM is vcm ± 10 mV at each output level, print it, and quit with an error when not reached (checked with a forced miss) | schematic: CM within 0.004 mV of vcm at every corner |
| R9 | no run-time budget | the whole-modulator transient's seconds per clock at tt, measured on the dc and sine runs | RES_R9 |
| R10 | the settling bench's step was smaller than the loop's | `budget/budget.py` (model) gives the largest Δv1 at the peak-SNDR amplitude; `ota1_settle` steps at least 1.1 times that | model: largest Δv1 0.272 V → bench step ≥ 0.299 V; schematic: `ota1_settle` steps 0.318 V, error RES_SETTLE |

The second review of the plan (cases 1 and 2) is answered in `doc/design_review.rst`.
