"""Error budget of bafresonator_sdm (specification, requirement 1): model arithmetic, not a circuit.

Runs the ideal difference-equation loop of sdm/loop.py (65536 samples, Hann window, tone at bin
331 = 32.3 kHz so that its 3rd and 5th harmonics fall in band) and prints, as markdown:
  1. the peak SNDR of the double-delay loop without and with the damping capacitor Cd;
  2. each circuit error alone at the worse end of its range: its in-band power against a nominal
     run with the same inputs, and the SNDR it leaves;
  3. the combined worst case: every error at its worse end together, g and eps2 at both ends of
     their ranges (g inside the locked window 0.0118-0.0139) in every pairing, with kT/C and OTA
     noise added; its peak SNDR against 45 dB;
  4. each corner (tt, ss_cold, ss_hot, ff_cold) with the error sizes of the circuit figures
     (README table), and its margin to the 45 dB row;
  5. how far a 1024-decision record's SNDR (the sine bench's) moves with the tone's phase;
  6. the capacitor sizes and OTA currents that the netlists use.
Every SNDR is an average over PHASES tone phases: signal and in-band noise powers are averaged
(linear) over the phases and their ratio taken; an error's in-band power is its run's noise less
the nominal run's, over the same inputs (review F2). kT/C and OTA noise are added as powers.
Usage: python3 budget/budget.py [--quick] > doc/budget.md   (make budget)
"""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdm.loop import Loop, ntf_zeros  # noqa: E402
from sdm.spectrum import RecordError, inband_powers, sndr_db  # noqa: E402

FS = 6.4e6          # clock, Hz
BAND = 200e3        # signal band, Hz
OSR = FS / (2 * BAND)
N = 65536
TONE = 331          # 32.3 kHz: 3rd and 5th harmonics in band (second review, case 1)
PHASES = 8          # tone phases averaged for every SNDR
SPEC_DB = 45.0      # the model row: peak SNDR >= 45 dB
K_B = 1.380649e-23
VFS = 1.0           # full scale, V differential (peak of a 0 dBFS sine)
CU = 25.2e-15       # cap_mim_m3_1 3.4 x 3.4 um at the typical corner (2 fF/um^2 on 3.55 x 3.55 um)

# unit counts per side (architecture, section 1)
CAPS = dict(Cint1=78, Cs1=12, Cg=1, Cint2=13, Cs2=13, Cdac2=4, Cd=1)
CIN1 = (CAPS["Cs1"] + CAPS["Cg"]) / CAPS["Cint1"]
CIN2 = (CAPS["Cs2"] + CAPS["Cdac2"] + CAPS["Cd"]) / CAPS["Cint2"]

# Circuit figures at each corner (README results table: the CI run of `signoff run
# signoff/sdm.toml` with bias, ota1 and int1_caps extracted from their layout and the other blocks
# schematic, except OTA2's gain, from the design bench ota2_dc on the first-cut schematic, `make
# design`). c1 is gres's worse end over the corners and 20 mismatch samples at tt (review R4); the
# comparator offset is the 20-sample sigma at tt (comp), taken at 3 sigma and, for want of runs
# there, at the other corners too; g's and eps2's mismatch ends are gres's 20 samples at tt
# (0.012701..0.012736 about 0.012722, eps2 0.07726..0.07756 about 0.07737), applied at every corner.
CORNERS = {   # name: (temperature C, g, eps1, eps2, OTA1 dB, OTA2 dB, settling error %)
    "tt": (27, 0.012722, 6.1e-5, 0.0774, 69.6, 63.9, 5.1e-4),
    "ss_cold": (-40, 0.012735, 5.0e-5, 0.0773, 71.0, 63.3, 4.6e-3),
    "ss_hot": (85, 0.012726, 6.2e-5, 0.0773, 68.4, 57.0, 4.4e-4),
    "ff_cold": (-40, 0.012706, 6.9e-5, 0.0775, 68.6, 63.9, 9.5e-5),
}
C1_GRES = 0.9983                 # worse end of gres's c1, 0.9983..0.9996
VOS_TT_3SIGMA = 3 * 4.89e-3      # comp: offset sigma 4.89 mV over 20 samples at tt
G_MM_LOW = 0.012701 / 0.012722   # g's low mismatch end against its nominal, at tt
EPS2_MM_HIGH = 0.07756 - 0.07737  # eps2's high mismatch end against its nominal, at tt


def nominal() -> Loop:
    c = CAPS
    return Loop(b1=c["Cs1"] / c["Cint1"], gr=c["Cg"] / c["Cint1"], c1=c["Cs2"] / c["Cint2"],
                b2=c["Cdac2"] / c["Cint2"], eps2=c["Cd"] / c["Cint2"])


def tone(amp_dbfs: float, phase: float, n: int = N, k: int = TONE) -> np.ndarray:
    return 10 ** (amp_dbfs / 20) * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def powers(loop: Loop, amp_dbfs: float, phases: int = PHASES):
    """Signal and in-band noise powers (V^2) averaged over tone phases, and the largest |v1|,
    |v2| and per-cycle |dv1| over those runs. Raises RecordError when the loop overloads."""
    sig = noise = m1 = m2 = d1 = 0.0
    for j in range(phases):
        x = tone(amp_dbfs, 2 * np.pi * j / phases)
        y, v1, v2 = loop.run(x)
        s, nz = inband_powers(y, FS, BAND, TONE, reference=x)
        sig, noise = sig + s / phases, noise + nz / phases
        m1, m2 = max(m1, np.abs(v1).max()), max(m2, np.abs(v2).max())
        d1 = max(d1, np.abs(np.diff(v1)).max())
    return sig * VFS ** 2, noise * VFS ** 2, m1, m2, d1


def peak(loop: Loop, amps, extra: float = 0.0, phases: int = PHASES):
    """Peak over the amplitude sweep of the phase-averaged SNDR, with extra noise power (V^2)
    added: (dB, dBFS at the peak, largest |v1|, |v2|, |dv1| there)."""
    best = (-np.inf, None, 0, 0, 0)
    for a in amps:
        try:
            sig, noise, m1, m2, d1 = powers(loop, a, phases)
        except RecordError:
            continue          # overloaded: no tone
        s = 10 * np.log10(sig / (noise + extra))
        if s > best[0]:
            best = (s, a, m1, m2, d1)
    return best


def thermal(temp_c: float) -> dict:
    """In-band thermal noise powers (V^2): kT/C computed, OTA noise an estimate."""
    kt = K_B * (temp_c + 273.15)
    cs1 = CAPS["Cs1"] * CU
    p_ktc = 4 * kt / cs1 / OSR                              # two phases x two sides, differential
    return {"kT/C of Cs1, 4kT/(Cs1 OSR)": p_ktc,
            "kT/C of Cg referred to the input": 4 * kt * (CAPS["Cg"] * CU) / cs1 ** 2 / OSR,
            "OTA1 thermal (estimate: half the kT/C of Cs1)": 0.5 * p_ktc}


def gain_errors(a1_db: float, a2_db: float):
    """Leaks and coefficient factors of finite OTA gain: eps = sum(Cin)/(Cint A) (finding R1),
    coefficient x (1 - (1 + sum(Cin)/Cint)/A)."""
    a1, a2 = 10 ** (a1_db / 20), 10 ** (a2_db / 20)
    return CIN1 / a1, CIN2 / a2, 1 - (1 + CIN1) / a1, 1 - (1 + CIN2) / a2


def db_under(sig: float, p: float) -> str:
    return f"{10 * np.log10(sig / p):.1f}" if p > 0 else "none"


def main(quick: bool) -> None:
    amps = np.arange(-6.0, -1.5, 1.0) if quick else np.arange(-8.0, -0.5, 0.5)
    phases = 2 if quick else PHASES
    nom = nominal()
    g_target = np.pi ** 2 / (3 * OSR ** 2)
    out = ["# Error budget (model run: budget/budget.py; generated, do not edit)", "",
           f"Model arithmetic, not a circuit: the ideal difference-equation loop of sdm/loop.py, {N} "
           f"samples, Hann window, tone bin {TONE} ({TONE * FS / N / 1e3:.1f} kHz), band "
           f"{BAND / 1e3:.0f} kHz, OSR {OSR:.0f}. Amplitude sweep {amps[0]:.1f} to {amps[-1]:.1f} dBFS. "
           f"Every SNDR is averaged over {phases} tone phases (signal and in-band noise powers averaged, "
           "then their ratio); the SNDR script counts every in-band bin (sdm/spectrum.py).", ""]

    # 1. peak SNDR: the double-delay loop alone, then with the damping capacitor
    out += ["## 1. Peak SNDR of the loop", "",
            "| loop | g | eps2 | NTF zeros abs | peak SNDR dB | at dBFS | max abs v1 V | max abs v2 V | max abs dv1 V |",
            "|---|---|---|---|---|---|---|---|---|"]
    rows = [("double delay, g optimum pi^2/(3 OSR^2)", replace(nom, gr=g_target, eps2=0.0)),
            ("double delay, g = 1/78, no damping", replace(nom, eps2=0.0)),
            ("as built: g = 1/78, Cd = Cint2/13", nom)]
    for name, lp in rows:
        s, a, m1, m2, d1 = peak(lp, amps, phases=phases)
        z = np.abs(ntf_zeros(lp.g, lp.eps2, lp.eps1))
        out.append(f"| {name} | {lp.g:.5f} | {lp.eps2:.4f} | {z.max():.4f} | {s:.2f} | {a:.1f} | "
                   f"{m1:.3f} | {m2:.3f} | {d1:.3f} |")
    s_nom, a_nom, m1, m2, d1 = s, a, m1, m2, d1
    out += ["", f"The loop as built peaks at {s_nom:.2f} dB at {a_nom:.1f} dBFS; the largest per-cycle "
            f"step of v1 there is {d1:.3f} V, so the settling bench steps {1.1 * d1:.3f} V (finding R10).", ""]

    # 2. each error alone at its worse end, against the nominal run with the same inputs
    sig0, n0, *_ = powers(nom, a_nom, phases)
    # the method's resolution: the nominal loop on a second set of phases, half a step apart
    alt = [tone(a_nom, 2 * np.pi * (j + 0.5) / phases) for j in range(phases)]
    n0b = np.mean([inband_powers(nom.run(x)[0], FS, BAND, TONE)[1] for x in alt])
    res = abs(n0b - n0)
    e1, e2, k1, k2 = gain_errors(50.0, 50.0)
    cases = [
        # (error, loop, its range: the sum counts the end of each range that costs more)
        ("eps2 = 0.03 (Cd range, low end)", replace(nom, eps2=0.03), "eps2"),
        ("eps2 = 0.08 (Cd range, high end)", replace(nom, eps2=0.08), "eps2"),
        ("g = 0.0118 (locked low end)", replace(nom, gr=0.0118), "g"),
        ("g = 0.0139 (locked high end)", replace(nom, gr=0.0139), "g"),
        (f"OTA1 50 dB (its limit): eps1 {e1:.1e}, b1 and gr x{k1:.4f}",
         replace(nom, eps1=e1, b1=nom.b1 * k1, gr=nom.gr * k1), "ota1"),
        (f"OTA2 50 dB (plan's least): eps2 + {e2:.1e}, c1 and b2 x{k2:.4f}",
         replace(nom, eps2=nom.eps2 + e2, c1=nom.c1 * k2, b2=nom.b2 * k2), "ota2"),
        ("settling error 0.2 % (its limit) on every coefficient",
         replace(nom, b1=nom.b1 * 0.998, gr=nom.gr * 0.998, c1=nom.c1 * 0.998, b2=nom.b2 * 0.998), "settling"),
        ("comparator offset 20 mV (3.6 sigma of comp at tt)", replace(nom, vos=0.02), "offset"),
        ("g wrong sign (Cg not crossed, finding R3; a fault, not in the sum)", replace(nom, gr=-nom.gr), None),
    ]
    out += ["## 2. Each error alone, at the worse end of its range", "",
            f"At the nominal loop's peak amplitude, {a_nom:.1f} dBFS, on the same {phases} inputs as the "
            f"nominal run (SNDR {10 * np.log10(sig0 / n0):.2f} dB there). An error's in-band power is "
            "its run's in-band noise less the nominal run's. The method's resolution, the nominal loop "
            f"on a second set of {phases} phases, is {10 * np.log10(sig0 / res):.1f} dB under the signal; "
            "a smaller or negative difference reads 'none'.", "",
            "| error | g | SNDR dB | change dB | added in-band power V^2 | dB under the signal |",
            "|---|---|---|---|---|---|"]
    worse = {}
    for name, lp, rng in cases:
        sig, nz, *_ = powers(lp, a_nom, phases)
        dp = nz - n0 if nz - n0 > res else 0.0
        if rng:
            worse[rng] = max(worse.get(rng, 0.0), dp)
        s = 10 * np.log10(sig / nz)
        out.append(f"| {name} | {lp.g:+.5f} | {s:.2f} | {s - 10 * np.log10(sig0 / n0):+.2f} | {dp:.2e} | "
                   f"{db_under(sig0, dp)} |")
    p_sum = sum(worse.values())
    out += ["", "For g and eps2 the end that costs more here is counted in section 3's sum; section 3 "
            "runs both ends of each.", ""]

    # 3. all together, each at its worse end. g and eps2 have two ends, and which is worse
    # depends on the amplitude: every pairing of their ends is run and the worst peak is the row.
    c1w = nom.c1 * k2 * 0.998
    th = thermal(85.0)
    p_th = sum(th.values())
    combos = []
    for g_end in (0.0118, 0.0139):
        for eps2_end in (0.03, 0.08):
            lp = replace(nom, gr=g_end / c1w, c1=c1w, eps1=e1, eps2=eps2_end + e2,
                         b1=nom.b1 * k1 * 0.998, b2=nom.b2 * k2 * 0.998, vos=0.02)
            combos.append((peak(lp, amps, extra=p_th, phases=phases), lp))
    (s_w, a_w, *_), worst = min(combos, key=lambda c: c[0][0])
    sig0w, n0w, *_ = powers(nom, a_w, phases)
    sigw, nw, *_ = powers(worst, a_w, phases)
    out += ["## 3. All errors together, each at its worse end", "",
            f"Every error of section 2 at its worse end (eps1 = {e1:.1e}, b1 x{k1 * 0.998:.4f}, c1 and b2 "
            f"x{k2 * 0.998:.4f}: OTA gains of 50 dB and 0.2 % settling error; eps2 plus OTA2's leak "
            f"{e2:.1e}; comparator offset 20 mV), thermal noise at 85 C (ss_hot, the hottest corner). g "
            "(gain and settling errors included) and eps2 are run at both ends of their ranges, in "
            "every pairing; the worst pairing is the combined row.", "",
            "| g | eps2 | peak SNDR dB | at dBFS | margin to 45 dB |", "|---|---|---|---|---|"]
    for (s, a, *_), lp in combos:
        out.append(f"| {lp.g:.5f} | {lp.eps2:.4f} | {s:.2f} | {a:.1f} | {s - SPEC_DB:+.2f} |")
    out += ["", f"In-band powers of the worst pairing at its peak amplitude, {a_w:.1f} dBFS (signal "
            f"{10 * np.log10(sig0w):.1f} dBV^2), against the nominal loop on the same inputs:", "",
            "| source | power V^2 | dB under the signal |", "|---|---|---|",
            f"| quantisation (nominal loop, model) | {n0w:.3e} | {db_under(sig0w, n0w)} |"]
    for name, p in th.items():
        out.append(f"| {name} | {p:.3e} | {db_under(sig0w, p)} |")
    out += [f"| circuit errors together (this run less nominal, same inputs) | {max(nw - n0w, 0):.3e} | "
            f"{db_under(sig0w, max(nw - n0w, 0))} |",
            f"| total | {nw + p_th:.3e} | {db_under(sigw, nw + p_th)} |", "",
            f"Section 2's errors alone, summed at {a_nom:.1f} dBFS, come to {p_sum:.2e} V^2 "
            f"({db_under(sig0, p_sum)} dB under the signal): the errors do not add as powers in this "
            "non-linear loop; the run with all of them together is the figure.", "",
            f"**Combined worst case: {s_w:.2f} dB** at {a_w:.1f} dBFS (g {worst.g:.4f}, eps2 "
            f"{worst.eps2:.4f}), margin **{s_w - SPEC_DB:+.2f} dB** to the {SPEC_DB:.0f} dB row "
            f"({'holds' if s_w >= SPEC_DB else 'MISSED'}).", ""]

    # 4. each corner with the circuit's figures
    out += ["## 4. The 45 dB row at each corner, with the circuit's error sizes", "",
            "Error sizes from the README's results table (the CI run of `signoff run "
            "signoff/sdm.toml` that the table cites: bias, ota1 and int1_caps extracted from their "
            "layout, int2 and the comparator schematic): g, eps1, "
            "eps2 and c1 from `gres`, OTA1's least gain from `ota1_dc`, "
            "OTA2's from the design bench `ota2_dc` (`make design`, first-cut schematic), the settling error from "
            f"`ota1_settle`. Worse ends under mismatch: g x{G_MM_LOW:.4f} and eps2 +{EPS2_MM_HIGH:.4f} "
            "(gres, 20 samples at tt), comparator offset 3 sigma = "
            f"{VOS_TT_3SIGMA * 1e3:.1f} mV (comp, 20 samples at tt); these three come from tt's runs and "
            "are applied at every corner, since no mismatch run was made at the others. Thermal noise "
            "at the corner's temperature. Model arithmetic on circuit figures, not a circuit run.", "",
            "| corner | g | eps1 | eps2 | OTA1 / OTA2 gain dB | settling % | offset mV | peak SNDR dB | at dBFS | margin dB | 45 dB row |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, (temp, g, eps1, eps2, a1, a2, st) in CORNERS.items():
        _, _, kk1, kk2 = gain_errors(a1, a2)
        f = 1 - st / 100
        gm = g * G_MM_LOW
        lp = replace(nom, gr=gm / C1_GRES, c1=C1_GRES, eps1=eps1, eps2=eps2 + EPS2_MM_HIGH,
                     b1=nom.b1 * kk1 * f, b2=nom.b2 * kk2 * f, vos=VOS_TT_3SIGMA)
        s, a, *_ = peak(lp, amps, extra=sum(thermal(temp).values()), phases=phases)
        out.append(f"| {corner} | {gm:.5f} | {eps1:.1e} | {lp.eps2:.4f} | {a1:.1f} / {a2:.1f} | {st:.1e} | "
                   f"{VOS_TT_3SIGMA * 1e3:.1f} | {s:.2f} | {a:.1f} | {s - SPEC_DB:+.2f} | "
                   f"{'holds' if s >= SPEC_DB else 'MISSED'} |")
    out.append("")

    # 5. the sine bench's record: 1024 decisions, bin 5, -3.5 dBFS, 32 dropped after reset
    sp = []
    for j in range(8):
        x = tone(-3.5, 2 * np.pi * j / 8, 1024 + 32, 5 * (1024 + 32) / 1024)
        sp.append(sndr_db(nom.run(x)[0][32:], FS, BAND, 5))
    out += ["## 5. The sine bench's record against the tone's phase", "",
            "The loop as built, 1024 decisions after 32 from reset, tone at bin 5 (31.25 kHz), "
            f"-3.5 dBFS, eight tone phases 0, pi/4, ... 7pi/4: SNDR {min(sp):.1f} to {max(sp):.1f} dB "
            f"({', '.join(f'{v:.1f}' for v in sp)}). A record this short is a coarse check; the model's "
            f"{N}-sample, phase-averaged figure carries SNDR.", ""]

    # 6. sizes and currents
    cs1, cint1, cg = CAPS["Cs1"] * CU, CAPS["Cint1"] * CU, CAPS["Cg"] * CU
    eps1_56, _, _, gain2 = gain_errors(56.0, 50.0)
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
    out += ["## 6. Sizes and currents that the netlists use", "",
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
            f"| gain leak eps1 at 56 dB | {eps1_56:.1e} |",
            f"| OTA2 gain error on c1 at 50 dB | {(1 - gain2) * 100:.2f} % |", "",
            "Currents (typical, architecture budget): OTA1 60 uA, OTA2 30 uA, comparator 10 uA, logic and "
            "switch drivers 30 uA, bias 30 uA with IBIAS: 160 uA against the 250 uA limit.", ""]
    print("\n".join(out))


if __name__ == "__main__":
    main("--quick" in sys.argv)
