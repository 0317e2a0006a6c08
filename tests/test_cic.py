"""Tests of the decimator's measurement (sdm/cic.py) and of its reset test's entry (logic/bench.py
cic_reset).

The droop is held to the sinc3-by-4 figures at 32, 100 and 200 kHz; the words of the ideal loop's
-2.5 dBFS tone, made here by a direct convolution with the impulse response, read within 0.2 dB of
the bitstream's SNDR once the droop is divided out, and a tone at 190 kHz reads its level only
with the droop divided out; words that are not a quarter of the decisions, beyond full scale or
empty are refused. The reset test passes on the RTL as it is and counts a word register without
its reset; an RTL file that does not parse gives no figure.
"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sdm import cic  # noqa: E402
from sdm.loop import Loop  # noqa: E402
from sdm.spectrum import RecordError, sample_powers  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "tests"))
from logic_copy import run_bench, unknown_outputs  # noqa: E402

H = np.array([1, 3, 6, 10, 12, 12, 10, 6, 3, 1])


def words_of(bits):
    return np.convolve(bits, H)[3:bits.size:4][:bits.size // 4]


def test_droop_figures():
    assert cic.response(0.0) == 1.0
    assert cic.droop_db(32e3) == pytest.approx(-0.016, abs=0.002)
    assert cic.droop_db(100e3) == pytest.approx(-0.157, abs=0.002)
    assert cic.droop_db(200e3) == pytest.approx(-0.631, abs=0.002)
    assert sum(H) == cic.FULL_SCALE


def test_words_keep_the_ideal_loops_sndr():
    n = 65536
    x = 10 ** (-2.5 / 20) * np.sin(2 * np.pi * cic.TONE * np.arange(n) / n)
    bits = Loop().run(x)[0]
    bit_db, word_db = cic.sndr(bits, words_of(bits))
    assert bit_db == pytest.approx(46.45, abs=0.1)
    assert word_db == pytest.approx(bit_db, abs=0.2)


def test_droop_is_divided_out():
    n, tone = 16384, 1945                       # 190 kHz at 1.6 MS/s
    f = tone * cic.FS / cic.RATIO / n
    rng = np.random.default_rng(5)
    clean = 0.5 * np.sin(2 * np.pi * tone * np.arange(n) / n)
    samples = cic.response(f) * clean + 1e-3 * rng.standard_normal(n)
    plain, _ = sample_powers(samples, cic.FS / cic.RATIO, cic.BAND, tone)
    corrected, _ = sample_powers(samples, cic.FS / cic.RATIO, cic.BAND, tone, response=cic.response)
    assert 10 * np.log10(corrected / 0.125) == pytest.approx(0.0, abs=0.01)
    assert 10 * np.log10(plain / 0.125) == pytest.approx(cic.droop_db(f), abs=0.01)


def test_bad_words_are_refused():
    bits = np.ones(4096)
    with pytest.raises(RecordError):
        cic.sndr(bits, np.zeros(1000))
    with pytest.raises(RecordError):
        cic.sndr(bits, np.full(1024, 65))
    with pytest.raises(RecordError):
        cic.sndr(bits[:0], np.zeros(0))


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("1 2\n3\n")
    with pytest.raises(RecordError):
        cic.read_pairs(path)


def run_reset(tmp_path, edit=None):
    return run_bench(tmp_path, "cic_reset", "cic.sv", edit)


def test_reset_passes(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set: the test needs the kit's cell models"
    ran = run_reset(tmp_path)
    assert ran.returncode == 0, ran.stderr
    assert unknown_outputs(ran.stdout) == 0


def test_word_register_without_reset_counts(tmp_path):
    held = "    always_ff @(posedge clk_word or negedge rst_n)\n"
    def drop_reset(text):
        assert held in text
        return text.replace(held, "    always_ff @(posedge clk_word)\n").replace(
            "        if (!rst_n) begin\n            dly1", "        if (1'b0) begin\n            dly1")
    ran = run_reset(tmp_path, drop_reset)
    assert ran.returncode == 0, ran.stderr
    assert unknown_outputs(ran.stdout) > 0


def test_broken_rtl_gives_no_figure(tmp_path):
    ran = run_reset(tmp_path, lambda text: text.replace("endmodule", "endmodul"))
    assert ran.returncode != 0
    assert "unknown_outputs =" not in ran.stdout


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
