"""Writes the synthetic bitstreams that tests/test_spectrum.py reads (generated files, committed
with this generator; rerun with `python3 tests/cases/make_cases.py`).

square_k16.txt   4096 decisions, a +/-1 square wave at bin 16: its lines are the odd harmonics
                 with amplitudes 4/(n pi), so with a band edge at bin 100 (harmonics 3 and 5 in band)
                 SNDR = 10 log10(1 / (1/9 + 1/25)) = 8.206 dB, and at bin 60 (3rd only) 9.542 dB.
dc_half.txt      256 decisions of the ideal loop (sdm/loop.py) at x = +0.5 FS from reset (first
                 decision the comparator's reset state, +1).
sdm_tone.txt     8192 decisions of the ideal loop with a -3 dBFS tone at bin 41 (bin 11 of 8192 is
                 too close to DC); ngspice wrdata format ('time value' a line), as the benches write.
truncated.txt    sdm_tone.txt cut after 5000 decisions, its last line broken.
empty.txt        no decision.
"""
from pathlib import Path
import sys

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from sdm.loop import Loop  # noqa: E402

n = 4096
sq = np.where(np.arange(n) % 256 < 128, 1, -1)
(HERE / "square_k16.txt").write_text("".join(f"{int(v)}\n" for v in sq))

y, _, _ = Loop().run(np.full(256, 0.5))
(HERE / "dc_half.txt").write_text("".join(f"{int(v)}\n" for v in y))

n = 8192
x = 10 ** (-3 / 20) * np.sin(2 * np.pi * 41 * np.arange(n) / n)
y, _, _ = Loop().run(x)
T = 1 / 6.4e6
lines = [f"{(k + 0.5) * T:.6e} {int(v)}\n" for k, v in enumerate(y)]
(HERE / "sdm_tone.txt").write_text("".join(lines))
(HERE / "truncated.txt").write_text("".join(lines[:5000]) + lines[5000][:7] + "\n")
(HERE / "empty.txt").write_text("")
