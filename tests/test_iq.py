"""I/Q matching arithmetic (sdm/iq.py) and the I/Q bench's parts that need no simulator
(sdm/iqbench.py): known gain and phase differences come out with their sign and size, on sines
and on the ideal loop's bitstreams; the worst of several pairs is taken in either order; records
that can't be judged fail; a draw's parameter file carries that draw's gres figures and seed; two
model channels with their own noise read a finite IRR, and two without noise are refused."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sdm import iqbench
from sdm.iq import Match, irr_db, match, tone_amplitude, worst
from sdm.loop import Loop
from sdm.model import N, TONE, ModelError, read_params, tone
from sdm.spectrum import RecordError
from test_blockruns import FIGS as BLOCK_FIGS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
AMP = -3.5
GAIN = 1.001
SHIFT = 0.1                                # degrees, Q leads I
GAIN_DB = 20 * math.log10(GAIN)            # 0.00868 dB


def pair(kind="sine"):
    """Channel I and channel Q (GAIN times I, SHIFT degrees ahead) at TONE of N."""
    xi = tone(AMP, TONE, N, 0.3)
    xq = GAIN * tone(AMP, TONE, N, 0.3 + math.radians(SHIFT))
    if kind == "bits":
        return Loop().run(xi)[0], Loop().run(xq)[0]
    return xi, xq


def exact_irr(g, phase_deg):
    c = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))


# ---- ARITHMETIC
def test_tone_amplitude_is_the_sines():
    a = tone_amplitude(tone(-6.0, TONE, N, 0.7), TONE, N)
    assert abs(a) == pytest.approx(10 ** (-6.0 / 20), rel=1e-12)
    assert math.atan2(a.imag, a.real) == pytest.approx(0.7, abs=1e-12)


def test_known_gain_and_phase_of_two_sines():
    xi, xq = pair()
    m = match(tone_amplitude(xi, TONE, N), tone_amplitude(xq, TONE, N))
    assert m.gain_db == pytest.approx(GAIN_DB, rel=1e-6)
    assert m.phase_deg == pytest.approx(SHIFT, rel=1e-6)
    assert m.irr_db == pytest.approx(exact_irr(GAIN, SHIFT), abs=1e-6)
    # small errors: 4 / (gain error^2 + phase error^2)
    small = 10 * math.log10(4 / ((GAIN - 1) ** 2 + math.radians(SHIFT) ** 2))
    assert m.irr_db == pytest.approx(small, abs=0.01)
    assert 59.9 < m.irr_db < 60.0


def test_swapped_channels_swap_the_signs():
    xi, xq = pair()
    m = match(tone_amplitude(xq, TONE, N), tone_amplitude(xi, TONE, N))
    assert m.gain_db == pytest.approx(-GAIN_DB, rel=1e-6)
    assert m.phase_deg == pytest.approx(-SHIFT, rel=1e-6)
    assert m.irr_db == pytest.approx(exact_irr(1 / GAIN, -SHIFT), abs=1e-6)


def test_known_gain_and_phase_of_two_bitstreams():
    # the ideal loop's own quantisation noise in the tone's bin: about 2e-4 of the amplitude
    m = match(*(tone_amplitude(y, TONE, N) for y in pair("bits")))
    assert m.gain_db == pytest.approx(GAIN_DB, abs=0.003)
    assert m.phase_deg == pytest.approx(SHIFT, abs=0.02)
    assert m.irr_db == pytest.approx(exact_irr(GAIN, SHIFT), abs=0.5)


@pytest.mark.parametrize("g,phase_deg,expect", [
    (1.0, 1.0, 20 * math.log10(1 / math.tan(math.radians(0.5)))),    # 41.16 dB
    (1.01, 0.0, 20 * math.log10(2.01 / 0.01)),                        # 46.06 dB
    (0.99, 0.0, 20 * math.log10(1.99 / 0.01)),
])
def test_irr_of_gain_or_phase_alone(g, phase_deg, expect):
    assert irr_db(g, math.radians(phase_deg)) == pytest.approx(expect, abs=1e-9)


def test_an_exact_match_has_no_image():
    assert irr_db(1.0, 0.0) == math.inf


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_worst_of_each(order):
    ms = [Match(0.002, -0.05, 70.0), Match(-0.004, 0.02, 78.0), Match(0.001, 0.01, 65.0)][::order]
    assert worst(ms) == Match(0.004, 0.05, 65.0)


# ---- RECORDS THAT CAN'T BE JUDGED
@pytest.mark.parametrize("record", [
    np.zeros(0),                                         # empty
    tone(AMP, TONE, N)[:N - 1],                          # one sample short
    tone(AMP, TONE, 4096),                               # too short for the coherent length
    np.concatenate([tone(AMP, TONE, N), [1.0]]),         # one sample long
    np.where(np.arange(N) == 7, np.nan, tone(AMP, TONE, N)),
    np.where(np.arange(N) == 9, np.inf, tone(AMP, TONE, N)),
    np.zeros(N),                                         # no tone at all
], ids=["empty", "short", "much_short", "long", "nan", "inf", "no_tone"])
def test_a_record_that_cant_be_judged_fails(record):
    with pytest.raises(RecordError):
        tone_amplitude(record, TONE, N)


@pytest.mark.parametrize("k", [0, N // 2, -3])
def test_a_tone_bin_outside_the_spectrum_fails(k):
    with pytest.raises(RecordError):
        tone_amplitude(tone(AMP, TONE, N), k, N)


def test_no_pair_fails():
    with pytest.raises(RecordError):
        worst([])


def test_a_zero_amplitude_fails():
    with pytest.raises(RecordError):
        match(0j, 0.5 + 0j)


# ---- THE BENCH'S PARTS
FIGS = {k: v for k, v in BLOCK_FIGS.items() if k != "gres"}
GRES = BLOCK_FIGS["gres"]


def test_pairs_are_one_to_ten_each_once():
    assert iqbench.PAIRS == [(1, 2), (3, 4), (5, 6), (7, 8), (9, 10)]


def test_a_draws_parameters_carry_its_gres_and_seed(tmp_path):
    other = dict(GRES, gr=0.012702, b1=0.1530)
    a = read_params(iqbench.draw_params(tmp_path, FIGS, GRES, 3, 27.0))
    b = read_params(iqbench.draw_params(tmp_path, FIGS, other, 4, 27.0))
    assert (a["gr"], a["b1"], a["seed"]) == (0.012736, 0.1527, 3.0)
    assert (b["gr"], b["b1"], b["seed"]) == (0.012702, 0.1530, 4.0)
    assert a["noise"] == b["noise"] == 1.0
    assert {k: v for k, v in a.items() if k not in ("gr", "b1", "seed")} == \
           {k: v for k, v in b.items() if k not in ("gr", "b1", "seed")}
    assert "mismatch draw seed 4" in (tmp_path / "draw4" / "params.txt").read_text()


def test_a_missing_block_figure_fails(tmp_path):
    figs = {k: dict(v) for k, v in FIGS.items()}
    del figs["ota2_settle"]["tau_ns"]
    with pytest.raises(RecordError, match="tau_ns"):
        iqbench.draw_params(tmp_path, figs, GRES, 1, 27.0)


# ---- WITH THE MODEL (build/model/model_tb)
@pytest.fixture(scope="module")
def binary():
    r = subprocess.run(["make", "-s", "-f", "model/model.mk", "model"], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, f"`make model` failed:\n{r.stdout}\n{r.stderr}"


def test_two_channels_with_their_own_noise_match_to_the_floor(binary):
    params = {1: CASES / "model_noise.params", 2: CASES / "model_noise.params"}
    (m,), chans = iqbench.measure(params, pairs=[(1, 2)])
    assert abs(m.gain_db) < 0.01 and abs(m.phase_deg) < 0.05
    assert 65 < m.irr_db < 100
    assert all(40 < sndr < 50 for _, sndr in chans.values())


def test_two_channels_without_noise_are_refused(binary):
    params = {1: CASES / "model_ideal.params", 2: CASES / "model_ideal.params"}
    with pytest.raises(RecordError, match="noise"):
        iqbench.measure(params, pairs=[(1, 2)])


def test_a_missing_parameter_file_fails(binary, tmp_path):
    params = {1: CASES / "model_noise.params", 2: tmp_path / "none.params"}
    with pytest.raises(ModelError):
        iqbench.measure(params, pairs=[(1, 2)])
