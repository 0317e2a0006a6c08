# Review table

One row for each finding of the design review of the plan (findings R1 to R10), with the test or
run in this project that answers it and its result. Figures are from the schematic (no block is
drawn yet) or from the model where the row says so. Schematic figures of rows' benches come from
the CI run of `signoff run signoff/sdm.toml` (`make check` on a clean clone); those of the design
benches ron, phases and ota2_dc, and eps2 under mismatch, from `signoff sim` runs of the same
netlists at the corners named.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | OTA2's gain gives almost no leakage; the leak formula was wrong | `budget/budget.py` (model): the loop without and with the damping capacitor; the leak formula ε = ΣCin/(Cint·A) is the one it uses; `gres` prints eps2 of the built int2 | model: 44.4 dB peak without Cd, 46.5 dB with Cd = Cint2/13, flat (46.2–46.5 dB) for ε2 of 3–8 %; schematic: eps2 = `gres` eps2 = 0.0774 at tt, 0.0774–0.0775 at the four corners, 0.0773–0.0777 over 20 mismatch samples at tt |
| R2 | no bench gave the model its leakage | `gres` prints eps1 and eps2 from ± presets (least-squares fit of the per-cycle decay) | schematic: eps1 = 6.0e-5 at tt (5.9e-5 to 7.0e-5 at the corners); eps2 as in R1 |
| R3 | g measured as a magnitude is blind to a crossing slip | `gres` prints g signed, g = −(Δv1/Δv2step)·(Δv2/Δv1step); the planted fault `cg_uncrossed` (tests/faults/cg_uncrossed.patch) must fail `spec:g_corners` | schematic: g = +0.01280 at tt, +0.01279 to +0.01280 at the four corners, +0.012781 to +0.012831 over 20 mismatch samples (limits 0.0118–0.0139); with the fault g is negative (g = −0.0128 at all four corners, so `spec:g_corners` fails under the fault (signoff faults check)) |
| R4 | the g budget left out OTA2's gain error on c1 | `ota2_dc` (design bench, gain over ±0.8 V) and c1 from `gres` | schematic: `ota2_dc` least gain over ±0.8 V: 63.9 / 63.3 / 57.0 / 63.9 dB at tt / ss_cold / ss_hot / ff_cold (≥ 50 dB); c1 = 0.9980–0.9988 from `gres` |
| R5 | no reset | rst_n in logic: a TG across each Cint, dout flop cleared, phases keep running, release by a two-flop synchroniser on p1's fall; `phases` prints `rst_release_ok`; `dc` and `sine` count decisions from the release (they print `t_release_ns`) | schematic: `phases`: rst_release_ok = 1 at all four corners, rst falls 0.25–0.48 ns after p1 falls; `dc`: release at 4805 ns at every corner, 256 decisions counted from it |
| R6 | start-up bench's ramp and origin | `startup`: 1 µs ramp of vdd with references, vcm, input CM and ibias, clock running, rst_n at cycle 40, counted from the ramp's start, judged at the end of each phase | schematic: 8.2 / 6.7 / 8.2 / 8.2 clocks at tt / ss_cold / ss_hot / ff_cold (limit 64; CMFB sized for ≤ 30) |
| R7 | TG switches at vcm sit at threshold at ss_cold, 1.7 V | all integrator and CMFB switches are lvt TGs with L = 0.5 µm; `ron` sweeps each switch size over 0.4–1.4 V at every corner, results beside the devices in int1_caps and int2_caps | schematic, ss_cold: worst 24.7 kΩ (1/1 µm, vcm switches of 25 fF caps), 3.8 kΩ (6/6 µm, summing node); a regular-Vt TG measured 196 kΩ there |
| R8 | holding cmfb at a transient's value leaves the operating point undefined | `ota1_dc`, `ota1_ac`, `ota2_ac`, `ota2_dc` bisect the held cmfb level (30 steps) until the output CM is vcm ± 10 mV at each output level, print it, and quit with an error when not reached (checked with a forced miss) | schematic: CM within 0.004 mV of vcm at every corner |
| R9 | no run-time budget | the whole-modulator transient's seconds per clock at tt, measured on the dc and sine runs | about 1.8 s of CPU a clock at tt (sine: 1092 clocks in 32.2 CPU minutes): over the 1.2 s budget, listed in signoff/pending; the dc bench runs its three inputs in parallel and the sine run is one record at tt |
| R10 | the settling bench's step was smaller than the loop's | `budget/budget.py` (model) gives the largest Δv1 at the peak-SNDR amplitude; `ota1_settle` steps at least 1.1 times that | model: largest Δv1 0.272 V → bench step ≥ 0.299 V; schematic: `ota1_settle` steps 0.318 V, error 3.1e-5 / 2.2e-4 / 6.3e-5 / 3.1e-5 % at tt / ss_cold / ss_hot / ff_cold (limit 0.2 %) |

The second review of the plan (cases 1 and 2) is answered in `doc/design_review.rst`.
