"""Tests of the product's SNDR and bitstream-mean scripts (sdm/spectrum.py) on the synthetic
records of tests/cases/ (see make_cases.py there for how each was made and its known figure)."""
from pathlib import Path

import numpy as np
import pytest

from sdm.spectrum import RecordError, line_power, mean_error_pct, mean_fs, read_record, sndr_db

CASES = Path(__file__).resolve().parent / "cases"
FS = 6.4e6


def square():
    return read_record(CASES / "square_k16.txt")


def test_square_wave_known_sndr_two_harmonics():
    # band edge at bin 100: harmonics 3 (bin 48) and 5 (bin 80) in band
    s = sndr_db(square(), fs=4096.0, band=100.0, tone_bin=16)
    assert s == pytest.approx(10 * np.log10(1 / (1 / 9 + 1 / 25)), abs=0.01)


def test_square_wave_known_sndr_one_harmonic():
    s = sndr_db(square(), fs=4096.0, band=60.0, tone_bin=16)
    assert s == pytest.approx(10 * np.log10(9), abs=0.01)


def test_zero_one_levels_equal_plus_minus_one():
    sq = square()
    assert sndr_db((sq + 1) / 2, 4096.0, 100.0, 16) == pytest.approx(sndr_db(sq, 4096.0, 100.0, 16))


def test_modulator_record_in_expected_range():
    rec = read_record(CASES / "sdm_tone.txt")
    n = rec.size
    ref = np.sin(2 * np.pi * 41 * np.arange(n) / n)
    s = sndr_db(rec, FS, 200e3, 41, expect_len=8192, reference=ref)
    assert 40.0 < s < 50.0      # ideal second-order loop at OSR 16, 8192 decisions


def test_reversed_sign_is_refused_by_sndr():
    rec = read_record(CASES / "sdm_tone.txt")
    n = rec.size
    ref = np.sin(2 * np.pi * 41 * np.arange(n) / n)
    with pytest.raises(RecordError, match="reversed"):
        sndr_db(-rec, FS, 200e3, 41, reference=ref)


def test_reversed_sign_fails_the_mean_row():
    rec = read_record(CASES / "dc_half.txt")
    assert mean_error_pct(rec, 0.5, expect_len=256) < 3.0
    assert mean_error_pct(-rec, 0.5, expect_len=256) > 90.0


def test_mean_of_ideal_loop():
    assert mean_fs(read_record(CASES / "dc_half.txt")) == pytest.approx(0.5, abs=0.03)


def test_empty_record_fails():
    with pytest.raises(RecordError):
        read_record(CASES / "empty.txt")
    with pytest.raises(RecordError, match="empty"):
        sndr_db([], FS, 200e3, 11)
    with pytest.raises(RecordError, match="empty"):
        mean_fs([])


def test_truncated_record_fails():
    with pytest.raises(RecordError):
        sndr_db(read_record(CASES / "truncated.txt"), FS, 200e3, 41, expect_len=8192)


def test_truncated_but_clean_record_fails_on_length():
    rec = read_record(CASES / "sdm_tone.txt")[:5000]
    with pytest.raises(RecordError, match="expected"):
        sndr_db(rec, FS, 200e3, 41, expect_len=8192)
    with pytest.raises(RecordError, match="expected"):
        mean_fs(rec[:200], expect_len=256)


def test_too_short_for_band_fails():
    with pytest.raises(RecordError, match="too short"):
        sndr_db(np.ones(16) * np.array([1, -1] * 8), FS, 200e3, 3)


def test_other_levels_fail():
    with pytest.raises(RecordError, match="levels"):
        mean_fs([1, -1, 0.5])


def coin_record(amp, n, tone_bin, rng):
    """A two-level record of a tone plus white noise of known power: each decision is +1 with
    probability (1 + x)/2, x = amp sin(2 pi tone_bin k / n). Its mean is x, and its error y - x
    is white (independent decisions) with mean power 1 - amp^2/2."""
    x = amp * np.sin(2 * np.pi * tone_bin * np.arange(n) / n)
    return np.where(rng.random(n) < (1 + x) / 2, 1.0, -1.0), x


def expected_sndr_db(amp, n, band_bin):
    # signal amp^2/2 against white noise of power 1 - amp^2/2 spread evenly over n/2 bins, of
    # which the band holds band_bin + 1 (bins 0..band_bin, as sndr_db counts them)
    return 10 * np.log10((amp ** 2 / 2) / ((1 - amp ** 2 / 2) * (band_bin + 1) / (n / 2)))


def test_tone_plus_white_noise_at_the_sine_bench_size():
    # the sine bench's record: 1024 decisions, tone at bin 5, band bin 32. Noise-to-signal is
    # averaged (linear) over 400 seeds; its scatter is then about 0.05 dB. A script that lost the
    # noise of the excluded bins (5 of 33) would read 0.7 dB high, one that lost half the noise
    # 3.0 dB high: both fail the 0.25 dB tolerance.
    amp, n, k = 10 ** (-3.5 / 20), 1024, 5
    rng = np.random.default_rng(1)
    ns = [10 ** (-sndr_db(*coin_record(amp, n, k, rng)[:1], FS, 200e3, k) / 10) for _ in range(400)]
    got = -10 * np.log10(np.mean(ns))
    assert got == pytest.approx(expected_sndr_db(amp, n, 32), abs=0.25)


def test_tone_plus_white_noise_long_record():
    # 65536 decisions, tone at bin 331 (the budget's), band bin 2048: one record, scatter ~0.1 dB
    amp, n, k = 10 ** (-6 / 20), 65536, 331
    rec, x = coin_record(amp, n, k, np.random.default_rng(2))
    s = sndr_db(rec, FS, 200e3, k, expect_len=n, reference=x)
    assert s == pytest.approx(expected_sndr_db(amp, n, 2048), abs=0.3)
    with pytest.raises(RecordError, match="reversed"):
        sndr_db(-rec, FS, 200e3, k, reference=x)


def test_line_power_of_a_square_wave():
    # fundamental (4/pi)^2 / 2, third harmonic a ninth of it, nothing between
    sq = square()
    assert line_power(sq, 4096.0, 100.0, 16)[0] == pytest.approx(8 / np.pi ** 2, rel=1e-3)
    assert line_power(sq, 4096.0, 100.0, 48)[0] == pytest.approx(8 / (9 * np.pi ** 2), rel=1e-3)
    line, floor = line_power(sq, 4096.0, 100.0, 30)
    assert line < 1e-20 and floor < 1e-20


def test_line_power_floor_of_a_modulator_record():
    rec = read_record(CASES / "sdm_tone.txt")
    line, floor = line_power(rec, FS, 200e3, 41, expect_len=8192)
    assert 0.1 < line < 0.5 and 1e-9 < floor < 1e-4
    other, floor_other = line_power(rec, FS, 200e3, 100, expect_len=8192)
    assert other < 100 * floor_other


@pytest.mark.parametrize("tone_bin", [1, 255, 300])
def test_line_power_outside_the_band_fails(tone_bin):
    with pytest.raises(RecordError):
        line_power(read_record(CASES / "sdm_tone.txt"), FS, 200e3, tone_bin)


def test_line_power_refuses_a_truncated_or_empty_record():
    with pytest.raises(RecordError):
        line_power(read_record(CASES / "sdm_tone.txt")[:-5], FS, 200e3, 41, expect_len=8192)
    with pytest.raises(RecordError):
        line_power([], FS, 200e3, 41)
