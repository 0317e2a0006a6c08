"""Error budget of bafresonator_sdm (specification, requirement 1).

Runs the ideal difference-equation loop of sdm/loop.py (65536 samples, Hann window, tone at bin
331 = 32.3 kHz so that its 3rd and 5th harmonics fall in band) and prints, as markdown:
  1. the peak SNDR of the double-delay loop without and with the damping capacitor Cd;
  2. how flat that peak is against eps2, g (the locked window 0.0118..0.0139), OTA gain,
     settling error and comparator offset;
  3. the in-band noise shared among quantisation, kT/C, OTA thermal noise (an estimate) and the
     circuit errors, at the peak amplitude;
  4. the capacitor sizes and OTA currents that the netlists use, from these figures.
Usage: python3 budget/budget.py [--quick] > docs/budget.md   (make budget)
Every figure it prints comes from this model run, not from a circuit.
"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdm.loop import Loop, ntf_zeros  # noqa: E402
from sdm.spectrum import sndr_db  # noqa: E402

FS = 6.4e6          # clock, Hz
BAND = 200e3        # signal band, Hz
OSR = FS / (2 * BAND)
N = 65536
TONE = 331          # 32.3 kHz: 3rd and 5th harmonics in band (second review, case 1)
K_B, T_K = 1.380649e-23, 300.0
VFS = 1.0           # full scale, V differential (peak of a 0 dBFS sine)
CU = 25.2e-15       # cap_mim_m3_1 3.4 x 3.4 um at the typical corner (2 fF/um^2 on 3.55 x 3.55 um)

# unit counts per side (architecture, section 1)
CAPS = dict(Cint1=78, Cs1=12, Cg=1, Cint2=13, Cs2=13, Cdac2=4, Cd=1)


def nominal() -> Loop:
    c = CAPS
    return Loop(b1=c["Cs1"] / c["Cint1"], gr=c["Cg"] / c["Cint1"], c1=c["Cs2"] / c["Cint2"],
                b2=c["Cdac2"] / c["Cint2"], eps2=c["Cd"] / c["Cint2"])


def tone(amp_dbfs: float) -> np.ndarray:
    return 10 ** (amp_dbfs / 20) * np.sin(2 * np.pi * TONE * np.arange(N) / N)


def peak(loop: Loop, amps=np.arange(-8.0, -0.5, 0.5)):
    """Peak SNDR over the amplitude sweep: (dB, dBFS at the peak, largest |v1|, |v2|, |dv1|)."""
    best = (-np.inf, None, 0, 0, 0)
    for a in amps:
        x = tone(a)
        y, v1, v2 = loop.run(x)
        try:
            s = sndr_db(y, FS, BAND, TONE, reference=x)
        except ValueError:
            continue          # overloaded: no tone
        if s > best[0]:
            best = (s, a, np.abs(v1).max(), np.abs(v2).max(), np.abs(np.diff(v1)).max())
    return best


def main(quick: bool) -> None:
    amps = np.arange(-6.0, -1.5, 1.0) if quick else np.arange(-8.0, -0.5, 0.5)
    nom = nominal()
    g_target = np.pi ** 2 / (3 * OSR ** 2)
    out = ["# Error budget (model run: budget/budget.py; generated, do not edit)", "",
           f"Ideal difference-equation loop, {N} samples, Hann window, tone bin {TONE} "
           f"({TONE * FS / N / 1e3:.1f} kHz), band {BAND / 1e3:.0f} kHz, OSR {OSR:.0f}. "
           f"Amplitude sweep {amps[0]:.1f} to {amps[-1]:.1f} dBFS. Every figure here is from the model.", ""]

    # 1. peak SNDR: the double-delay loop alone, then with the damping capacitor
    out += ["## 1. Peak SNDR of the loop", "",
            "| loop | g | eps2 | NTF zeros abs | peak SNDR dB | at dBFS | max abs v1 V | max abs v2 V | max abs dv1 V |",
            "|---|---|---|---|---|---|---|---|---|"]
    rows = [("double delay, g optimum pi^2/(3 OSR^2)", replace(nom, gr=g_target, eps2=0.0)),
            ("double delay, g = 1/78, no damping", replace(nom, eps2=0.0)),
            ("as built: g = 1/78, Cd = Cint2/13", nom)]
    for name, lp in rows:
        s, a, m1, m2, d1 = peak(lp, amps)
        z = np.abs(ntf_zeros(lp.g, lp.eps2, lp.eps1))
        out.append(f"| {name} | {lp.g:.5f} | {lp.eps2:.4f} | {z.max():.4f} | {s:.2f} | {a:.1f} | "
                   f"{m1:.3f} | {m2:.3f} | {d1:.3f} |")
    s_nom, a_nom, m1, m2, d1 = peak(nom, amps)
    out += ["", f"The loop as built peaks at {s_nom:.2f} dB at {a_nom:.1f} dBFS; the largest per-cycle "
            f"step of v1 there is {d1:.3f} V, so the settling bench steps {1.1 * d1:.3f} V (finding R10).", ""]

    # 2. sensitivities
    A1 = 10 ** (56 / 20)        # OTA1 target gain
    A2 = 10 ** (50 / 20)        # OTA2 least gain
    cin1 = (CAPS["Cs1"] + CAPS["Cg"]) / CAPS["Cint1"]
    cin2 = (CAPS["Cs2"] + CAPS["Cdac2"] + CAPS["Cd"]) / CAPS["Cint2"]
    eps1_A = cin1 / A1           # leak: eps = sum(Cin) / (Cint A)   (finding R1)
    eps2_A = cin2 / A2
    gain1 = 1 - (1 + cin1) / A1  # coefficient error (1 + sum(Cin)/Cint)/A
    gain2 = 1 - (1 + cin2) / A2
    cases = [
        ("eps2 = 0.03", replace(nom, eps2=0.03)),
        ("eps2 = 0.08", replace(nom, eps2=0.08)),
        ("g = 0.0118 (locked low end)", replace(nom, gr=0.0118)),
        ("g = 0.0139 (locked high end)", replace(nom, gr=0.0139)),
        (f"OTA1 56 dB, OTA2 50 dB: eps1 {eps1_A:.1e}, eps2 + {eps2_A:.1e}, coefficients x{gain1:.4f} / x{gain2:.4f}",
         replace(nom, eps1=eps1_A, eps2=nom.eps2 + eps2_A, b1=nom.b1 * gain1, gr=nom.gr * gain1,
                 c1=nom.c1 * gain2, b2=nom.b2 * gain2)),
        ("settling error 0.2 % on every coefficient", replace(nom, b1=nom.b1 * 0.998, gr=nom.gr * 0.998,
                                                              c1=nom.c1 * 0.998, b2=nom.b2 * 0.998)),
        ("comparator offset 20 mV", replace(nom, vos=0.02)),
        ("g wrong sign (Cg not crossed, finding R3)", replace(nom, gr=-nom.gr)),
    ]
    out += ["## 2. Peak SNDR against each error alone", "", "| error | g | peak SNDR dB | change dB |", "|---|---|---|---|"]
    for name, lp in cases:
        s, a, *_ = peak(lp, amps)
        out.append(f"| {name} | {lp.g:+.5f} | {s:.2f} | {s - s_nom:+.2f} |")
    worst = replace(nom, gr=0.0118 * gain1, eps1=eps1_A, eps2=0.03 + eps2_A, b1=nom.b1 * gain1 * 0.998,
                    c1=nom.c1 * gain2 * 0.998, b2=nom.b2 * gain2, vos=0.02)
    s_w, a_w, *_ = peak(worst, amps)
    out += [f"| all together, g at its low end, eps2 0.03 | {worst.g:+.5f} | {s_w:.2f} | {s_w - s_nom:+.2f} |", ""]

    # 3. in-band noise shares at the peak amplitude
    cs1 = CAPS["Cs1"] * CU
    p_ktc = 4 * K_B * T_K / cs1 / OSR             # two phases x two sides, differential, in band
    p_cg = 4 * K_B * T_K * (CAPS["Cg"] * CU) / cs1 ** 2 / OSR   # Cg's kT/C referred to the input
    p_ota = 0.5 * p_ktc                            # estimate: OTA thermal noise sampled in Phi2
    p_sig = (10 ** (a_nom / 20) * VFS) ** 2 / 2
    p_q = p_sig / 10 ** (s_nom / 10)               # as the SNDR script counts it
    p_err = max(p_sig / 10 ** (s_w / 10) - p_q, 0.0)
    out += ["## 3. In-band noise at the peak amplitude", "",
            f"Signal {a_nom:.1f} dBFS = {10 * np.log10(p_sig):.1f} dBV^2 (1.0 V differential full scale). "
            "kT/C is computed; OTA noise is an estimate (half the kT/C of Cs1), not a circuit figure.", "",
            "| source | power V^2 | dB under the signal |", "|---|---|---|"]
    for name, p in [("quantisation (model)", p_q), ("kT/C of Cs1, 4kT/(Cs1 OSR)", p_ktc),
                    ("kT/C of Cg referred to the input", p_cg), ("OTA1 thermal (estimate)", p_ota),
                    ("circuit errors of section 2 together (worst row)", p_err)]:
        out.append(f"| {name} | {p:.3e} | {10 * np.log10(p_sig / p) if p > 0 else float('inf'):.1f} |")
    tot = p_q + p_ktc + p_cg + p_ota + p_err
    out += [f"| total | {tot:.3e} | {10 * np.log10(p_sig / tot):.1f} |", ""]

    # 4. sizes and currents
    cint1, cg = CAPS["Cint1"] * CU, CAPS["Cg"] * CU
    cp_sum = 30e-15                                # OTA1 input and summing-node wiring (estimate)
    beta = cint1 / (cint1 + cs1 + cg + cp_sum)
    cl = 150e-15                                   # CMFB caps and output wiring (estimate)
    cl_eff = cl + beta * (cs1 + cg + cp_sum)
    window = 1 / FS / 2 - 4e-9 - 1.5e-9            # T/2 - t_nov(ss) - t_d
    step = 1.1 * d1                                # settling bench step, V differential
    i_slew = 15e-6                                 # per side
    t_slew = (step / 2) * cl_eff / i_slew          # bound: as if the whole step a side were slewed
    tau_max = (window - t_slew) / np.log(1 / 0.002)
    gm_min = cl_eff / (beta * tau_max)
    out += ["## 4. Sizes and currents that the netlists use", "",
            f"Unit capacitor Cu = cap_mim_m3_1 3.4 x 3.4 um = {CU * 1e15:.1f} fF (typical).", "",
            "| capacitor | units a side | value a side fF | sets |", "|---|---|---|---|"]
    sets = dict(Cint1="integrator 1", Cs1=f"b1 = {nom.b1:.4f} (x and DAC)", Cg=f"gr = 1/78 = {nom.gr:.6f}",
                Cint2="integrator 2", Cs2=f"c1 = {nom.c1:.3f}", Cdac2=f"b2 = {nom.b2:.4f} (2 c1 b1/(1-g) = "
                f"{2 * nom.c1 * nom.b1 / (1 - nom.g):.4f})", Cd=f"eps2 = {nom.eps2:.4f}")
    for k, v in CAPS.items():
        out.append(f"| {k} | {v} | {v * CU * 1e15:.1f} | {sets[k]} |")
    out += ["", f"g = gr c1 = {nom.g:.6f} against the optimum pi^2/(3 OSR^2) = {g_target:.6f} "
            f"({(nom.g / g_target - 1) * 100:+.2f} %).", "",
            "| OTA1 figure | value |", "|---|---|",
            f"| feedback factor beta in Phi2 | {beta:.2f} |",
            f"| effective load C_L,eff | {cl_eff * 1e12:.2f} pF |",
            f"| integration window T/2 - 4 ns - 1.5 ns | {window * 1e9:.1f} ns |",
            f"| largest step (1.1 x peak-amplitude dv1) | {step:.3f} V |",
            f"| slewing time at 15 uA a side | {t_slew * 1e9:.1f} ns |",
            f"| tau for 0.2 % in the rest | <= {tau_max * 1e9:.2f} ns |",
            f"| gm needed | >= {gm_min * 1e6:.0f} uS; designed for 150 uS (2x margin for ss_hot and extraction) |",
            f"| gain leak eps1 at 56 dB | {eps1_A:.1e} |",
            f"| OTA2 gain error on c1 at 50 dB | {(1 - gain2) * 100:.2f} % |", "",
            "Currents (typical, architecture budget): OTA1 60 uA, OTA2 30 uA, comparator 10 uA, logic and "
            "switch drivers 30 uA, bias 30 uA with IBIAS: 160 uA against the 250 uA limit.", ""]
    print("\n".join(out))


if __name__ == "__main__":
    main("--quick" in sys.argv)
