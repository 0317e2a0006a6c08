"""Spectrum plots as small PNGs (generated files): the transistor sine record beside the model on
its own input and, for the datasheet, a record of the model.

    python3 sdm/plot_spectrum.py build/signoff/sdm/spec/sine/tt/records.txt doc/img/sine_tt_spectrum.png

Reads the decisions that the sine bench (sdm/sinebench.py) wrote to records.txt: the transistor's
and the model's on the same input, each after its 32 settling decisions. plot() windows a record with the periodic Hann of sdm/spectrum.py and plots it in dBFS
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
from sdm.record import TCLK  # noqa: E402
from sdm.sinebench import BAND, SKIP  # noqa: E402
from sdm.spectrum import RecordError, sndr_db  # noqa: E402

FS = 1 / TCLK


def plot(bits, png, title: str, fmax: float = 800e3, log_f: bool = False, floor: float = -90,
         other=None, labels=("", "")) -> None:
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for record, label, width in ((bits, labels[0], 0.6), (other, labels[1], 0.6)):
        if record is None:
            continue
        record = np.asarray(record, dtype=float)
        n = record.size
        w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)     # periodic Hann, as sdm/spectrum.py
        spec = np.abs(np.fft.rfft((record - record.mean()) * w)) ** 2
        spec_db = 10 * np.log10(spec / (np.sum(w) / 2) ** 2 + 1e-20)
        f = np.arange(spec.size) * FS / n
        keep = (f <= fmax) & (f > 0)
        ax.plot(f[keep] / 1e3, spec_db[keep], lw=width, label=label or None)
    if other is not None:
        ax.legend(fontsize=8, loc="lower right")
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


def main(records: str, png: str) -> None:
    try:
        a = np.loadtxt(records, ndmin=2)
    except (OSError, ValueError) as e:
        raise RecordError(f"{records}: can't read the sine bench's records: {e}") from e
    if a.shape[1] != 7 or a.shape[0] <= SKIP:
        raise RecordError(f"{records}: {a.shape} is not the sine bench's 7 columns")
    bits, model = a[SKIP:, 0], a[SKIP:, 3]
    n = bits.size
    k = 5 * n // 1024
    s, sm = (sndr_db(r, FS, BAND, k, expect_len=n) for r in (bits, model))
    plot(bits, png, f"Sine record at tt, {n} decisions: transistors {s:.1f} dB, model {sm:.1f} dB",
         other=model, labels=("transistors (extracted int1)", "model, same input, noise off"))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
