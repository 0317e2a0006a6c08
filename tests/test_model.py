"""Tests of the real-number model of the loop (model/sdm_model.sv, run by sdm/model.py through
build/model/model_tb; the session fixture runs `make -f model/model.mk model`, a no-op when the
binary is current).

- With ideal parameters (tests/cases/model_ideal.params: sdm/loop.py's nominal values, OTA gain
  huge, slew huge, tau tiny, no offset, noise off) the model gives sdm/loop.py's decisions sample
  for sample, on sines and DC inputs, and its sweep peaks where doc/budget.md section 1 says.
- With circuit errors the model follows its equations (a Python transcription of them, below,
  on a parameter set that slews, settles, loses OTA gain with swing and clips), and each error
  moves the SNDR at -2.5 dBFS (8 phases) by about what doc/budget.md section 2 gives.
- The thermal noise ESTIMATE moves SNDR by well under 1 dB, is seeded, and its in-band power is
  the kT/C it is computed from.
- A missing or garbled parameter file, or a missing binary, fails.
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import model  # noqa: E402
from sdm.loop import Loop  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
NOISE = CASES / "model_noise.params"
K_B = 1.380649e-23
OSR = 16
AMP = -2.5          # the nominal loop's peak amplitude (doc/budget.md section 1)


@pytest.fixture(scope="session", autouse=True)
def binary():
    r = subprocess.run(["make", "-s", "-f", "model/model.mk", "model"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"`make model` failed:\n{r.stdout}\n{r.stderr}"


def params_with(tmp_path, name="p", base=IDEAL, **changes) -> Path:
    p = model.read_params(base)
    p.update(changes)
    return model.write_params(tmp_path / f"{name}.params", p)


def sndr_at(path, amp=AMP) -> float:
    r = model.sweep(path, amps=[amp], jobs=1)
    assert r["sndr_db"][0] is not None, r["why"][0]
    return r["sndr_db"][0]


# ---- the ideal model is sdm/loop.py
@pytest.mark.parametrize("amp,k,n", [(-3.0, 41, 4096), (-1.5, 13, 2048)])
def test_ideal_model_gives_the_loops_decisions_on_a_sine(amp, k, n):
    y, v1, v2 = model.run(IDEAL, dict(amp_dbfs=amp, bin=k), n, records=2, state=True)
    for j in range(2):
        yl, s1, s2 = Loop().run(model.tone(amp, k, n, 2 * np.pi * j / 2))
        assert np.array_equal(y[j], yl)
        assert np.allclose(v1[j], s1, rtol=0, atol=1e-12) and np.allclose(v2[j], s2, rtol=0, atol=1e-12)


@pytest.mark.parametrize("x", [-0.5, 0.0, 0.25, 0.5, 0.9])
def test_ideal_model_gives_the_loops_decisions_on_dc(x):
    y = model.run(IDEAL, x, 3000)
    yl, _, _ = Loop().run(np.full(3000, x))
    assert y[0] == 1.0                        # decision 0: the comparator's reset state
    assert np.array_equal(y, yl)


def test_ideal_model_on_an_input_sequence_is_the_loop():
    # a transistor record's own input samples (the sine bench): an arbitrary sequence
    n = 700
    x = 0.6 * np.sin(2 * np.pi * 3 * np.arange(n) / 611 + 0.4) + 0.05 * np.cos(np.arange(n))
    y, v1, v2 = model.run(IDEAL, x, n, state=True)
    yl, s1, s2 = Loop().run(x)
    assert np.array_equal(y, yl)
    assert np.allclose(v2, s2, rtol=0, atol=1e-12)


@pytest.mark.parametrize("x", [np.zeros(10), np.array([0.1] * 99 + [np.nan])])
def test_a_short_or_garbled_input_sequence_fails(x):
    with pytest.raises(model.ModelError):
        model.run(IDEAL, x, 100)


def test_dc_means_count_the_transistor_records_decisions():
    # sdm/record.py returns decisions 0..255, decision 0 the forced +1 (tests/test_record.py)
    xs = [-0.5, 0.25, 0.5]
    means = model.dc_means(IDEAL, xs)
    for x, m in zip(xs, means):
        assert m == Loop().run(np.full(256, x))[0][:256].mean()
    assert means[2] == pytest.approx(0.484375)   # 1.56 % FS from the reset state (README)


def test_ideal_sweep_peak_is_the_budgets():
    r = model.sweep(IDEAL)
    assert len(r["amps_dbfs"]) == 15 and r["amps_dbfs"][0] == -8.0 and r["amps_dbfs"][-1] == -1.0
    assert r["peak_dbfs"] == -2.5
    assert r["peak_db"] == pytest.approx(46.44, abs=0.01)   # doc/budget.md section 1


# ---- the equations with circuit errors, against their transcription
def step(d, sr, tau, tw):
    ad, sd = abs(d), (-1.0 if d < 0.0 else 1.0)
    if ad <= sr * tau:
        return d * (1.0 - math.exp(-tw / tau))
    ts = ad / sr - tau
    if ts >= tw:
        return sd * sr * tw
    return d - sd * sr * tau * math.exp(-(tw - ts) / tau)


def reference(p, x):
    """The loop equations of model/sdm_model.sv, noise off; also counts which branches ran."""
    kin1, kin2 = p["b1"] + p["gr"], p["c1"] + p["b2"] + p["eps2"]
    ia = {k: math.pow(10.0, -p[k] / 20.0) for k in ("a1_db", "a1_min_db", "a2_db", "a2_min_db")}

    def eps_of(eps, kin, ia0, iamin, v):
        return eps + kin * (iamin - ia0) * min(abs(v) / 0.5, 1.0)

    def clip(v, lim):
        return lim if v > lim else (-lim if v < -lim else v)

    hits = dict(slew=0, slew_all=0, clip=0, wide=0)
    v1 = v2 = 0.0
    y = 1.0
    ys, s1, s2 = (np.empty(len(x)) for _ in range(3))
    for n, xn in enumerate(x):
        ys[n], s1[n], s2[n] = y, v1, v2
        t1 = p["b1"] * (xn - y) - p["gr"] * v2 - eps_of(p["eps1"], kin1, ia["a1_db"], ia["a1_min_db"], v1) * v1
        t2 = p["c1"] * v1 - p["b2"] * y - eps_of(p["eps2"], kin2, ia["a2_db"], ia["a2_min_db"], v2) * v2
        for t, sr, tau in ((t1, p["sr1"], p["tau1"]), (t2, p["sr2"], p["tau2"])):
            hits["slew"] += abs(t) > sr * tau
            hits["slew_all"] += abs(t) / sr - tau >= p["tw"]
        v1n = v1 + step(t1, p["sr1"], p["tau1"], p["tw"])
        v2n = v2 + step(t2, p["sr2"], p["tau2"], p["tw"])
        hits["clip"] += abs(v1n) > p["clip1"] or abs(v2n) > p["clip2"]
        hits["wide"] += abs(v1) > 0.5 or abs(v2) > 0.5
        v1, v2 = clip(v1n, p["clip1"]), clip(v2n, p["clip2"])
        y = 1.0 if v2 > p["vos"] else -1.0
    return ys, s1, s2, hits


ERRORS = dict(gr=0.0135, c1=0.998, b2=0.31, eps1=1e-4, eps2=0.075, a1_db=70.0, a1_min_db=52.0,
              a2_db=64.0, a2_min_db=50.0, tau1=8e-9, tau2=6e-9, tw=60e-9, vos=0.01)
SLOW = dict(ERRORS, sr1=1e7, sr2=6e6, clip1=0.35, clip2=0.7)      # slews, at times all the window; clips
WIDE = dict(ERRORS, sr1=6.7e7, sr2=3e7, clip1=0.9, clip2=1.3)     # swings past 0.5 V: least gain
EQUATION_CASES = [  # (name, parameters, input, branches that must run)
    ("slow OTAs, sine", SLOW, dict(amp_dbfs=-1.5, bin=13), ("slew", "slew_all", "clip")),
    ("slow OTAs, dc", SLOW, 0.3, ("slew", "slew_all")),
    ("wide swing, dc", WIDE, 0.8, ("slew", "wide")),
    ("wide swing, sine", WIDE, dict(amp_dbfs=-1.0, bin=13), ("slew", "wide")),
]


@pytest.mark.parametrize("name,changes,x,branches", EQUATION_CASES, ids=[c[0] for c in EQUATION_CASES])
def test_model_follows_its_equations_with_errors(tmp_path, name, changes, x, branches):
    path = params_with(tmp_path, **changes)
    n = 4000
    y, v1, v2 = model.run(path, x, n, state=True)
    xs = np.full(n, x) if not isinstance(x, dict) else model.tone(x["amp_dbfs"], x["bin"], n)
    yr, s1, s2, hits = reference(model.read_params(path), xs)
    assert all(hits[b] > 0 for b in branches), hits
    assert np.array_equal(y, yr)
    assert np.allclose(v1, s1, rtol=0, atol=1e-12) and np.allclose(v2, s2, rtol=0, atol=1e-12)


# ---- each error moves SNDR as the budget says (doc/budget.md section 2, at -2.5 dBFS)
@pytest.fixture(scope="module")
def nominal_sndr():
    return sndr_at(IDEAL)


A50 = 10 ** (-50 / 20)
K50 = 1 - (1 + 13 / 78) * A50          # b1 and gr factor of a 50 dB OTA1 (budget.gain_errors)
TAU_02 = 7.26e-8 / math.log(500)       # 0.2 % left at the end of the window


def budget_cases():
    b1, gr = 12 / 78, 1 / 78
    return [  # (name, changes, the budget's change dB)
        ("g = 0.0139", dict(gr=0.0139), -0.80),
        ("OTA1 50 dB (as gres measures it)", dict(eps1=13 / 78 * A50, b1=b1 * K50, gr=gr * K50,
                                                  a1_db=50.0, a1_min_db=50.0), -0.64),
        ("offset 20 mV", dict(vos=0.02), -0.76),
        ("settling 0.2 % left", dict(tau1=TAU_02, tau2=TAU_02), -0.24),
    ]


@pytest.mark.parametrize("name,changes,budget", budget_cases(), ids=[c[0] for c in budget_cases()])
def test_error_moves_sndr_as_the_budget_says(tmp_path, nominal_sndr, name, changes, budget):
    d = sndr_at(params_with(tmp_path, **changes)) - nominal_sndr
    assert d < 0, f"{name}: SNDR rose by {d:.3f} dB"
    assert abs(d - budget) <= max(0.5 * abs(budget), 0.15), f"{name}: {d:+.3f} dB, budget {budget:+.2f} dB"


def test_ota_gain_falling_with_swing_lowers_sndr(tmp_path, nominal_sndr):
    # OTA1 at 90 dB at mid swing and 50 dB from 0.5 V on (gres's small-signal eps1 ~ 0): its leak
    # lies between none and a flat 50 dB OTA's, and so does its cost (budget: -0.64 dB flat)
    d = sndr_at(params_with(tmp_path, a1_db=90.0, a1_min_db=50.0)) - nominal_sndr
    assert -0.64 < d < -0.05


def test_slew_limit(tmp_path, nominal_sndr):
    # the OTA's estimate (2 x 15 uA / 0.45 pF) costs nothing; a 20x slower OTA1 breaks the loop
    ok = sndr_at(params_with(tmp_path, "ok", sr1=6.7e7, tau1=4e-9)) - nominal_sndr
    slow = sndr_at(params_with(tmp_path, "slow", sr1=3e6, tau1=4e-9)) - nominal_sndr
    assert abs(ok) < 0.05
    assert slow < -3.0


# ---- the noise estimate
def test_noise_estimate_changes_sndr_well_under_1db(tmp_path):
    quiet = params_with(tmp_path, "quiet", base=NOISE, noise=0)
    d = sndr_at(NOISE) - sndr_at(quiet)
    assert abs(d) < 0.5, f"noise estimate moved SNDR by {d:+.3f} dB"


def test_noise_is_seeded(tmp_path):
    # (a DC input can sit in a limit cycle that noise this small does not break: a sine is used)
    quiet = params_with(tmp_path, "quiet", base=NOISE, noise=0)
    x = dict(amp_dbfs=AMP, bin=41)
    a = model.run(NOISE, x, 4096)
    assert np.array_equal(a, model.run(NOISE, x, 4096))              # same seed, same run
    assert not np.array_equal(a, model.run(NOISE, x, 4096, seed=2))   # another seed
    assert not np.array_equal(a, model.run(quiet, x, 4096))           # the noise acts


def test_noise_power_is_its_ktc(tmp_path):
    # kT/C of Cs1 + Cg alone, 1000 times hotter so that it is measurable: its in-band power
    # referred to the input, 4 kT (Cs1 + Cg) / (Cint1 b1)^2 / OSR, is what the model adds
    p = model.read_params(NOISE)
    hot = dict(temp_k=p["temp_k"] * 1000, sn1=0.0, sn2=0.0, cs2=1e-25, cdac2=1e-25, cd=1e-25)
    quiet = model.sweep(params_with(tmp_path, "quiet", base=NOISE, noise=0, **hot), amps=[AMP], jobs=1)
    noisy = model.sweep(params_with(tmp_path, "noisy", base=NOISE, **hot), amps=[AMP], jobs=1)
    sig = 10 ** (AMP / 10) / 2
    added = sig / 10 ** (noisy["sndr_db"][0] / 10) - sig / 10 ** (quiet["sndr_db"][0] / 10)
    expect = 4 * K_B * hot["temp_k"] * (p["cs1"] + p["cg"]) / (p["cint1"] * p["b1"]) ** 2 / OSR
    assert added == pytest.approx(expect, rel=0.35)


# ---- refusals
@pytest.mark.parametrize("name", ["model_bad_unknown", "model_bad_value", "model_bad_missing",
                                  "model_no_such_file"])
def test_bad_parameter_file_fails(name):
    path = CASES / f"{name}.params"
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.run(path, 0.5, 16)
    if path.exists():   # the model itself refuses it: sdm_model's $fatal, a non-zero exit
        r = subprocess.run([str(model.BIN), f"+params={path}", "+out=/dev/null", "+n=16", "+dc=0"],
                           capture_output=True, text=True)
        assert r.returncode != 0 and "sdm_model" in r.stdout + r.stderr
    r = subprocess.run([sys.executable, str(ROOT / "sdm" / "model.py"), "dc", str(path), "0.5"],
                       capture_output=True, text=True)
    assert r.returncode != 0


@pytest.mark.parametrize("change", ["noise = 2", "seed = 1.5", "tau1 = 0", "a1_min_db = 300",
                                    "eps1 = nan", "eps1 = 1e", "eps1 ="])
def test_out_of_range_or_garbled_value_fails(tmp_path, change):
    name = change.split("=")[0].strip()
    lines = [ln for ln in IDEAL.read_text().splitlines() if not ln.startswith(f"{name} ")]
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines + [change]) + "\n")
    with pytest.raises(model.ModelError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.run(path, 0.5, 16)


def test_parameter_file_round_trip(tmp_path):
    p = model.read_params(IDEAL)
    path = model.write_params(tmp_path / "rt.params", {k: (v, "from model_ideal") for k, v in p.items()})
    assert model.read_params(path) == p
    assert np.array_equal(model.run(path, 0.25, 500), model.run(IDEAL, 0.25, 500))


def test_missing_binary_says_make_model(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "BIN", tmp_path / "no_model_tb")
    with pytest.raises(model.ModelError, match="make model"):
        model.run(IDEAL, 0.5, 16)
