# Error budget (model run: budget/budget.py; generated, do not edit)

Ideal difference-equation loop, 65536 samples, Hann window, tone bin 331 (32.3 kHz), band 200 kHz, OSR 16. Amplitude sweep -8.0 to -1.0 dBFS. Every figure here is from the model.

## 1. Peak SNDR of the loop

| loop | g | eps2 | NTF zeros abs | peak SNDR dB | at dBFS | max abs v1 V | max abs v2 V | max abs dv1 V |
|---|---|---|---|---|---|---|---|---|
| double delay, g optimum pi^2/(3 OSR^2) | 0.01285 | 0.0000 | 1.0064 | 44.45 | -2.0 | 0.520 | 1.171 | 0.280 |
| double delay, g = 1/78, no damping | 0.01282 | 0.0000 | 1.0064 | 44.41 | -3.0 | 0.500 | 0.985 | 0.266 |
| as built: g = 1/78, Cd = Cint2/13 | 0.01282 | 0.0769 | 0.9674 | 46.45 | -2.5 | 0.433 | 0.587 | 0.272 |

The loop as built peaks at 46.45 dB at -2.5 dBFS; the largest per-cycle step of v1 there is 0.272 V, so the settling bench steps 0.299 V (finding R10).

## 2. Peak SNDR against each error alone

| error | g | peak SNDR dB | change dB |
|---|---|---|---|
| eps2 = 0.03 | +0.01282 | 46.49 | +0.05 |
| eps2 = 0.08 | +0.01282 | 46.22 | -0.23 |
| g = 0.0118 (locked low end) | +0.01180 | 45.93 | -0.52 |
| g = 0.0139 (locked high end) | +0.01390 | 46.52 | +0.07 |
| OTA1 56 dB, OTA2 50 dB: eps1 2.6e-04, eps2 + 4.4e-03, coefficients x0.9982 / x0.9925 | +0.01270 | 46.09 | -0.36 |
| settling error 0.2 % on every coefficient | +0.01277 | 46.09 | -0.36 |
| comparator offset 20 mV | +0.01282 | 45.86 | -0.58 |
| g wrong sign (Cg not crossed, finding R3) | -0.01282 | 38.39 | -8.06 |
| all together, g at its low end, eps2 0.03 | +0.01167 | 46.42 | -0.03 |

## 3. In-band noise at the peak amplitude

Signal -2.5 dBFS = -5.5 dBV^2 (1.0 V differential full scale). kT/C is computed; OTA noise is an estimate (half the kT/C of Cs1), not a circuit figure.

| source | power V^2 | dB under the signal |
|---|---|---|
| quantisation (model) | 6.371e-06 | 46.4 |
| kT/C of Cs1, 4kT/(Cs1 OSR) | 3.424e-09 | 79.1 |
| kT/C of Cg referred to the input | 2.854e-10 | 89.9 |
| OTA1 thermal (estimate) | 1.712e-09 | 82.2 |
| circuit errors of section 2 together (worst row) | 4.666e-08 | 67.8 |
| total | 6.423e-06 | 46.4 |

## 4. Sizes and currents that the netlists use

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
| largest step (1.1 x peak-amplitude dv1) | 0.299 V |
| slewing time at 15 uA a side | 4.5 ns |
| tau for 0.2 % in the rest | <= 10.96 ns |
| gm needed | >= 49 uS; designed for 150 uS (2x margin for ss_hot and extraction) |
| gain leak eps1 at 56 dB | 2.6e-04 |
| OTA2 gain error on c1 at 50 dB | 0.75 % |

Currents (typical, architecture budget): OTA1 60 uA, OTA2 30 uA, comparator 10 uA, logic and switch drivers 30 uA, bias 30 uA with IBIAS: 160 uA against the 250 uA limit.

