"""Plot the spectrum of the transistor sine record (the sine bench's sine.txt) as a small PNG.

    python3 sdm/plot_spectrum.py build/signoff/sdm.sim.sine/spec/sine/tt/sine.txt doc/img/sine_tt_spectrum.png

Reads the record as the sine bench's post script does (1024 decisions after 32, from the
release), applies a Hann window and plots the spectrum in dBFS up to 800 kHz with the 200 kHz
band edge marked; the title carries the SNDR that sdm/spectrum.py computes. The PNG it writes is
a generated file.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdm.benchpost import BAND, FS, SINE_BIN, SINE_N, SINE_SKIP  # noqa: E402
from sdm.record import decisions  # noqa: E402
from sdm.spectrum import sndr_db  # noqa: E402


def main(record: str, png: str, vdd: float = 1.8) -> None:
    bits, _, _ = decisions(record, vdd, SINE_N, SINE_SKIP)
    s = sndr_db(bits, FS, BAND, SINE_BIN, expect_len=SINE_N)
    w = np.hanning(SINE_N)
    spec = np.abs(np.fft.rfft(bits * w)) ** 2
    spec_db = 10 * np.log10(spec / (np.sum(w) ** 2) + 1e-20)   # 0 dBFS = a full-scale sine's peak bin
    f = np.arange(spec.size) * FS / SINE_N
    keep = f <= 800e3
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(f[keep] / 1e3, spec_db[keep] + 6.02, lw=0.8)
    ax.axvline(BAND / 1e3, color="k", ls="--", lw=0.8)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS (Hann)")
    ax.set_ylim(-90, 5)
    ax.set_title(f"Transistor sine record, tt: {SINE_N} decisions, SNDR {s:.1f} dB in 200 kHz", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
