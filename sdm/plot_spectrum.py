"""Spectrum plots as small PNGs (generated files): the transistor sine record and, for the
datasheet, a record of the model.

    python3 sdm/plot_spectrum.py build/signoff/sdm/spec/sine/tt/sine.txt doc/img/sine_tt_spectrum.png

Reads the record as the sine bench's post script does (1024 decisions after 32, from the
release). plot() windows a record with the periodic Hann of sdm/spectrum.py and plots it in dBFS
(0 dBFS = a full-scale sine's peak bin) with the 200 kHz band edge marked; the title carries the
SNDR that sdm/spectrum.py computes.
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


def plot(bits, png, title: str, fmax: float = 800e3, log_f: bool = False, floor: float = -90) -> None:
    bits = np.asarray(bits, dtype=float)
    n = bits.size
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)     # periodic Hann, as sdm/spectrum.py
    spec = np.abs(np.fft.rfft((bits - bits.mean()) * w)) ** 2
    spec_db = 10 * np.log10(spec / (np.sum(w) / 2) ** 2 + 1e-20)
    f = np.arange(spec.size) * FS / n
    keep = (f <= fmax) & (f > 0)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(f[keep] / 1e3, spec_db[keep], lw=0.6)
    ax.axvline(BAND / 1e3, color="k", ls="--", lw=0.8)
    if log_f:
        ax.set_xscale("log")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS (Hann)")
    ax.set_ylim(floor, 5)
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(record: str, png: str, vdd: float = 1.8) -> None:
    bits, _, _ = decisions(record, vdd, SINE_N, SINE_SKIP)
    s = sndr_db(bits, FS, BAND, SINE_BIN, expect_len=SINE_N)
    plot(bits, png, f"Transistor sine record, tt: {SINE_N} decisions, SNDR {s:.1f} dB in 200 kHz")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
