# Error budget (model run: budget/budget.py; generated, do not edit)

Model arithmetic, not a circuit: the ideal difference-equation loop of sdm/loop.py, 65536 samples, Hann window, tone bin 331 (32.3 kHz), band 200 kHz, OSR 16. Amplitude sweep -8.0 to -1.0 dBFS. Every SNDR is averaged over 8 tone phases (signal and in-band noise powers averaged, then their ratio); the SNDR script counts every in-band bin (sdm/spectrum.py).

## 1. Peak SNDR of the loop

| loop | g | eps2 | NTF zeros abs | peak SNDR dB | at dBFS | max abs v1 V | max abs v2 V | max abs dv1 V |
|---|---|---|---|---|---|---|---|---|
| double delay, g optimum pi^2/(3 OSR^2) | 0.01285 | 0.0000 | 1.0064 | 44.51 | -2.5 | 0.516 | 1.109 | 0.273 |
| double delay, g = 1/78, no damping | 0.01282 | 0.0000 | 1.0064 | 44.42 | -2.0 | 0.525 | 1.189 | 0.280 |
| as built: g = 1/78, Cd = Cint2/13 | 0.01282 | 0.0769 | 0.9674 | 46.44 | -2.5 | 0.504 | 0.824 | 0.273 |

The loop as built peaks at 46.44 dB at -2.5 dBFS; the largest per-cycle step of v1 there is 0.273 V, so the settling bench steps 0.300 V (finding R10).

## 2. Each error alone, at the worse end of its range

At the nominal loop's peak amplitude, -2.5 dBFS, on the same 8 inputs as the nominal run (SNDR 46.44 dB there). An error's in-band power is its run's in-band noise less the nominal run's. The method's resolution, the nominal loop on a second set of 8 phases, is 78.8 dB under the signal; a smaller or negative difference reads 'none'.

| error | g | SNDR dB | change dB | added in-band power V^2 | dB under the signal |
|---|---|---|---|---|---|
| eps2 = 0.03 (Cd range, low end) | +0.01282 | 46.46 | +0.03 | 0.00e+00 | none |
| eps2 = 0.08 (Cd range, high end) | +0.01282 | 46.24 | -0.20 | 2.87e-07 | 59.7 |
| g = 0.0118 (locked low end) | +0.01180 | 46.10 | -0.33 | 5.05e-07 | 57.2 |
| g = 0.0139 (locked high end) | +0.01390 | 45.64 | -0.80 | 1.20e-06 | 53.5 |
| OTA1 50 dB (its limit): eps1 5.3e-04, b1 and gr x0.9963 | +0.01277 | 45.80 | -0.64 | 9.50e-07 | 54.5 |
| OTA2 50 dB (plan's least): eps2 + 4.4e-03, c1 and b2 x0.9925 | +0.01272 | 45.85 | -0.58 | 8.79e-07 | 54.8 |
| settling error 0.2 % (its limit) on every coefficient | +0.01277 | 46.20 | -0.24 | 3.41e-07 | 59.0 |
| comparator offset 20 mV (3.6 sigma of comp at tt) | +0.01282 | 45.67 | -0.76 | 1.17e-06 | 53.6 |
| g wrong sign (Cg not crossed, finding R3; a fault, not in the sum) | -0.01282 | 37.47 | -8.96 | 4.70e-05 | 37.6 |

For g and eps2 the end that costs more here is counted in section 3's sum; section 3 runs both ends of each.

## 3. All errors together, each at its worse end

Every error of section 2 at its worse end (eps1 = 5.3e-04, b1 x0.9943, c1 and b2 x0.9905: OTA gains of 50 dB and 0.2 % settling error; eps2 plus OTA2's leak 4.4e-03; comparator offset 20 mV), thermal noise at 85 C (ss_hot, the hottest corner). g (gain and settling errors included) and eps2 are run at both ends of their ranges, in every pairing; the worst pairing is the combined row.

| g | eps2 | peak SNDR dB | at dBFS | margin to 45 dB |
|---|---|---|---|---|
| 0.01180 | 0.0344 | 46.32 | -2.0 | +1.32 |
| 0.01180 | 0.0844 | 45.45 | -2.5 | +0.45 |
| 0.01390 | 0.0344 | 46.32 | -2.0 | +1.32 |
| 0.01390 | 0.0844 | 45.36 | -2.5 | +0.36 |

In-band powers of the worst pairing at its peak amplitude, -2.5 dBFS (signal -5.7 dBV^2), against the nominal loop on the same inputs:

| source | power V^2 | dB under the signal |
|---|---|---|
| quantisation (nominal loop, model) | 6.088e-06 | 46.4 |
| kT/C of Cs1, 4kT/(Cs1 OSR) | 4.088e-09 | 78.2 |
| kT/C of Cg referred to the input | 3.407e-10 | 89.0 |
| OTA1 thermal (estimate: half the kT/C of Cs1) | 2.044e-09 | 81.2 |
| circuit errors together (this run less nominal, same inputs) | 1.662e-06 | 52.1 |
| total | 7.756e-06 | 45.4 |

Section 2's errors alone, summed at -2.5 dBFS, come to 4.83e-06 V^2 (47.4 dB under the signal): the errors do not add as powers in this non-linear loop; the run with all of them together is the figure.

**Combined worst case: 45.36 dB** at -2.5 dBFS (g 0.0139, eps2 0.0844), margin **+0.36 dB** to the 45 dB row (holds).

## 4. The 45 dB row at each corner, with the circuit's error sizes

Error sizes from the README's results table (the CI run of `signoff run signoff/sdm.toml` that the table cites: bias, ota1 and int1_caps extracted from their layout, int2 and the comparator schematic): g, eps1, eps2 and c1 from `gres`, OTA1's least gain from `ota1_dc`, OTA2's from the design bench `ota2_dc` (`make design`, first-cut schematic), the settling error from `ota1_settle`. Worse ends under mismatch: g x0.9983 and eps2 +0.0002 (gres, 20 samples at tt), comparator offset 3 sigma = 14.7 mV (comp, 20 samples at tt); these three come from tt's runs and are applied at every corner, since no mismatch run was made at the others. Thermal noise at the corner's temperature. Model arithmetic on circuit figures, not a circuit run.

| corner | g | eps1 | eps2 | OTA1 / OTA2 gain dB | settling % | offset mV | peak SNDR dB | at dBFS | margin dB | 45 dB row |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.01270 | 6.1e-05 | 0.0776 | 69.6 / 63.9 | 5.1e-04 | 14.7 | 45.93 | -2.5 | +0.93 | holds |
| ss_cold | 0.01271 | 5.0e-05 | 0.0775 | 71.0 / 63.3 | 4.6e-03 | 14.7 | 46.01 | -2.5 | +1.01 | holds |
| ss_hot | 0.01270 | 6.2e-05 | 0.0775 | 68.4 / 57.0 | 4.4e-04 | 14.7 | 46.01 | -2.5 | +1.01 | holds |
| ff_cold | 0.01269 | 6.9e-05 | 0.0777 | 68.6 / 63.9 | 9.5e-05 | 14.7 | 45.77 | -2.5 | +0.77 | holds |

## 5. The sine bench's record against the tone's phase

The loop as built, 1024 decisions after 32 from reset, tone at bin 5 (31.25 kHz), -3.5 dBFS, eight tone phases 0, pi/4, ... 7pi/4: SNDR 43.6 to 47.3 dB (46.0, 43.6, 47.3, 43.9, 46.0, 45.1, 46.6, 46.5). A record this short is a coarse check; the model's 65536-sample, phase-averaged figure carries SNDR.

## 6. Sizes and currents that the netlists use

Unit capacitor Cu = cap_mim_m3_1 3.4 x 3.4 um = 25.2 fF (typical).

| capacitor | units a side | value a side fF | sets |
|---|---|---|---|
| Cint1 | 78 | 1965.6 | integrator 1 |
| Cs1 | 12 | 302.4 | b1 = 0.1538 (x and DAC) |
| Cg | 1 | 25.2 | gr = 1/78 = 0.012821 |
| Cint2 | 13 | 327.6 | integrator 2 |
| Cs2 | 13 | 327.6 | c1 = 1.000 |
| Cdac2 | 4 | 100.8 | b2 = 0.3077 (2 c1 b1/(1-g) = 0.3117) |
| Cd | 1 | 25.2 | eps2 = 0.0769 |

g = gr c1 = 0.012821 against the optimum pi^2/(3 OSR^2) = 0.012851 (-0.24 %).

| OTA1 figure | value |
|---|---|
| feedback factor beta in Phi2 | 0.85 |
| effective load C_L,eff | 0.45 pF |
| integration window T/2 - 4 ns - 1.5 ns | 72.6 ns |
| largest step (1.1 x peak-amplitude dv1) | 0.300 V |
| slewing time at 15 uA a side | 4.5 ns |
| tau for 0.2 % in the rest | <= 10.96 ns |
| gm needed | >= 49 uS; designed for 150 uS (2x margin for ss_hot and extraction) |
| gain leak eps1 at 56 dB | 2.6e-04 |
| OTA2 gain error on c1 at 50 dB | 0.75 % |

Currents (typical, architecture budget): OTA1 60 uA, OTA2 30 uA, comparator 10 uA, logic and switch drivers 30 uA, bias 30 uA with IBIAS: 160 uA against the 250 uA limit.

