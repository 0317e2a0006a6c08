"""State-by-state comparison of a transistor record with the model (sdm/trajectory.py): known
answers on synthetic records, the first differing decision, the larger of the two integrators'
errors in both orders, and records that can't be judged; and on the dc bench's own transistor
records at tt, the model with its parameters meets the trajectory row while models with eps2
negated or c1 = 0.7 fail it."""

import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from sdm import model
from sdm.loop import Loop
from sdm.spectrum import RecordError
from sdm.trajectory import compare, wrong_decisions


def ideal(n=64, x=0.3):
    y, v1, v2 = Loop().run(np.full(n, x))
    return np.asarray(y, float), np.asarray(v1, float), np.asarray(v2, float)


def test_same_record_agrees_throughout():
    y, v1, v2 = ideal()
    r = compare((y, v1, v2), (y, v1, v2))
    assert r["cycles"] == y.size
    assert r["rms_pct"] == 0.0


def test_known_error_and_its_size():
    y, v1, v2 = ideal()
    rms1 = np.sqrt(np.mean(v1[1:] ** 2))
    r = compare((y, v1, v2), (y, v1 + 0.02 * rms1, v2))
    assert r["v1_rms_pct"] == pytest.approx(2.0, rel=1e-9)
    assert r["v2_rms_pct"] == 0.0
    assert r["rms_pct"] == pytest.approx(2.0, rel=1e-9)


def test_the_larger_error_wins_in_either_order():
    y, v1, v2 = ideal()
    a = compare((y, v1, v2), (y, v1 * 1.01, v2 * 1.05))
    b = compare((y, v1, v2), (y, v1 * 1.05, v2 * 1.01))
    assert a["rms_pct"] == pytest.approx(5.0) and a["v2_rms_pct"] > a["v1_rms_pct"]
    assert b["rms_pct"] == pytest.approx(5.0) and b["v1_rms_pct"] > b["v2_rms_pct"]


def test_first_differing_decision_bounds_the_states_compared():
    y, v1, v2 = ideal()
    ym = y.copy()
    ym[9] = -ym[9]
    v2m = v2.copy()
    v2m[10:] += 1.0                 # after the differing decision: not compared
    r = compare((y, v1, v2), (ym, v1, v2m))
    assert r["cycles"] == 9
    assert r["rms_pct"] == 0.0
    v2m[9] += 0.1                   # the state the differing decision was taken on: compared
    assert compare((y, v1, v2), (ym, v1, v2m))["v2_rms_pct"] > 0.0


def test_a_wrong_loop_coefficient_shows():
    n, x = 64, 0.3
    y, v1, v2 = ideal(n, x)
    wrong = Loop(c1=0.7)
    ym, v1m, v2m = (np.asarray(a, float) for a in wrong.run(np.full(n, x)))
    r = compare((y, v1, v2), (ym, v1m, v2m))
    assert r["cycles"] < n
    assert r["v2_rms_pct"] > 10.0


@pytest.mark.parametrize("bad", ["length", "short", "nan", "reset", "level", "zero"])
def test_records_that_cant_be_judged(bad):
    y, v1, v2 = ideal()
    t = [y.copy(), v1.copy(), v2.copy()]
    m = [y.copy(), v1.copy(), v2.copy()]
    if bad == "length":
        m = [a[:-1] for a in m]
    elif bad == "short":
        t = [a[:1] for a in t]
        m = [a[:1] for a in m]
    elif bad == "nan":
        t[1][5] = np.nan
    elif bad == "reset":
        t[0][0] = -1.0
    elif bad == "level":
        m[0][3] = 0.0
    elif bad == "zero":
        t[2][:] = 0.0
    with pytest.raises(RecordError):
        compare(tuple(t), tuple(m))


def test_wrong_decisions_counts_only_clear_disagreements():
    y, v1, v2 = ideal(200)
    assert wrong_decisions(y, v2, 0.02) == 0
    bad = y.copy()
    big = np.nonzero(np.abs(v2) > 0.1)[0]
    small = np.nonzero((np.abs(v2) < 0.01) & (np.arange(v2.size) > 0))[0]
    bad[big[:3]] *= -1            # three clear failures
    bad[small[:2]] *= -1          # within the margin: not counted
    assert wrong_decisions(bad, v2, 0.02) == 3
    with pytest.raises(RecordError):
        wrong_decisions(y[:-1], v2, 0.02)


# ---- the trajectory row on a real transistor record (tests/cases/make_dc_records.py)
ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "tests" / "cases" / "dc_records_tt.txt"
PARAMS = ROOT / "tests" / "cases" / "dc_records_tt.params"


def row_limit(name):
    spec = [s for s in tomllib.loads((ROOT / "signoff" / "sdm.toml").read_text())["spec"] if s["name"] == name]
    assert len(spec) == 1, f"signoff/sdm.toml has no single row {name}"
    return spec[0]["max"]


def traj_rms(tmp_path, **changes):
    subprocess.run(["make", "-s", "-f", "model/model.mk", "model"], cwd=ROOT, check=True)
    a = np.loadtxt(RECORDS)
    p = model.read_params(PARAMS)
    p.update(noise=0, **changes)
    path = model.write_params(tmp_path / "p.params", p)
    worst = 0.0
    for x in np.unique(a[:, 0]):
        r = a[a[:, 0] == x]
        got = compare((r[:, 2], r[:, 3], r[:, 4]), model.run(path, float(x), len(r), state=True))
        worst = max(worst, got["rms_pct"])
    return worst


def test_the_model_with_its_own_parameters_meets_the_row(tmp_path):
    assert traj_rms(tmp_path) <= row_limit("trajectory")


@pytest.mark.parametrize("change", ["eps2 negated", "c1 = 0.7"])
def test_a_wrong_model_fails_the_row(tmp_path, change):
    p = model.read_params(PARAMS)
    changes = {"eps2": -p["eps2"]} if change == "eps2 negated" else {"c1": 0.7}
    assert traj_rms(tmp_path, **changes) > row_limit("trajectory")
