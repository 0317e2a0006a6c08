"""SNDR and mean of a modulator bitstream: the product's measurement scripts.

inband_powers(bits, fs, band, tone_bin) takes a record of decisions (+1/-1, or 1/0), applies a
periodic Hann window and returns the in-band signal and noise-and-distortion powers (units of
FS^2: a full-scale sine is 0.5); sndr_db(...) returns their ratio in dB, the in-band
signal-to-noise-and-distortion ratio. The band is bins 0 to band_bin = floor(band / fs * n).
Signal = the tone's bin and one neighbour on each side (a coherent tone under a periodic Hann
window leaks into no other bin). Noise and distortion = every other in-band bin, with the
window's DC lobe (bins 0 and 1) and the tone's three bins counted at their neighbours' density:
bins 0-1 at the mean of bins 2-3, the tone's three at the mean of bins tone - 2 and tone + 2.
Nothing in band is left out (review F1: leaving bins 0-7 out at bin 5 of 1024 read 0.4 dB high
on the ideal loop).

sample_powers(samples, ...) does the same for a record of any real samples in FS (a decimator's
words), optionally with a filter's response divided out.

mean_fs(bits) returns the bitstream mean in units of full scale (+1 = +FS). line_power(...) returns
the power of one line at a bin and the in-band noise floor beside it (crosstalk between channels).

Both refuse a record that can't be judged: empty, too short for the band or tone, containing
values other than the two levels, or (for SNDR) one whose tone is not the largest in-band line,
which is what a reversed sign or a record cut short gives. They raise RecordError; they never
return a default figure.
"""

import numpy as np


class RecordError(ValueError):
    """A bitstream that can't be judged."""


SIGNAL_HALF_WIDTH = 1      # bins either side of the tone counted as signal (Hann main lobe)
DC_BINS = 2                # bins 0..1 are the window's DC lobe


def as_bits(record) -> np.ndarray:
    """Return the record as +1/-1 floats; 1/0 records are mapped 1 -> +1, 0 -> -1."""
    b = np.asarray(record, dtype=float).ravel()
    if b.size == 0:
        raise RecordError("empty record")
    if not np.all(np.isfinite(b)):
        raise RecordError("record holds non-numbers")
    levels = set(np.unique(b).tolist())
    if levels <= {0.0, 1.0}:
        return 2.0 * b - 1.0
    if levels <= {-1.0, 1.0}:
        return b
    raise RecordError(f"record holds levels other than +1/-1 or 1/0: {sorted(levels)[:5]}")


def mean_fs(record, expect_len: int | None = None) -> float:
    """Bitstream mean in units of full scale. expect_len, if given, must equal the record's length."""
    b = as_bits(record)
    if expect_len is not None and b.size != expect_len:
        raise RecordError(f"record has {b.size} decisions, {expect_len} expected (truncated?)")
    return float(b.mean())


def inband_powers(record, fs: float, band: float, tone_bin: int,
                  expect_len: int | None = None, reference=None) -> tuple[float, float]:
    """In-band signal and noise-and-distortion powers (FS^2) of a Hann-windowed record with a tone
    at tone_bin. With reference (the input sine, one sample a decision), a tone of reversed sign
    is refused."""
    b = as_bits(record)
    if expect_len is not None and b.size != expect_len:
        raise RecordError(f"record has {b.size} decisions, {expect_len} expected (truncated?)")
    return sample_powers(b, fs, band, tone_bin, reference)


def sample_powers(samples, fs: float, band: float, tone_bin: int, reference=None,
                  response=None) -> tuple[float, float]:
    """inband_powers of a record of any real samples in units of FS (a decimator's words scaled to
    FS). response, if given, is the amplitude response (a function of frequency in Hz, not 0 in
    band) that the samples went through; their spectrum is divided by its square before the
    powers are taken, as a receiver's filter that corrects the droop would."""
    b = np.asarray(samples, dtype=float).ravel()
    n = b.size
    if n == 0:
        raise RecordError("empty record")
    if not np.all(np.isfinite(b)):
        raise RecordError("record holds non-numbers")
    band_bin = int(np.floor(band / fs * n))
    if band_bin < 2 * DC_BINS + 2 * SIGNAL_HALF_WIDTH + 3:
        raise RecordError(f"record of {n} samples is too short for a {band:g} Hz band")
    # the tone's lobe must clear the DC lobe and the bins that fill it (0..2 DC_BINS - 1)
    lo_ok, hi_ok = 2 * DC_BINS + SIGNAL_HALF_WIDTH, band_bin - SIGNAL_HALF_WIDTH - 1
    if not lo_ok <= tone_bin <= hi_ok:
        raise RecordError(f"tone bin {tone_bin} lies outside the band's usable bins ({lo_ok}..{hi_ok})")
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)    # periodic Hann: sum(w^2) = 3 n / 8
    spec = np.abs(np.fft.rfft((b - b.mean()) * w)) ** 2
    inband = spec[:band_bin + 1].copy()
    if response is not None:
        gain = np.array([float(response(k * fs / n)) for k in range(band_bin + 1)])
        if not np.all(np.isfinite(gain)) or np.any(gain == 0):
            raise RecordError("the response to divide out is zero or not a number in band")
        inband /= gain ** 2
    sig_lo, sig_hi = tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH
    signal = inband[sig_lo:sig_hi + 1].sum()
    peak_bin = DC_BINS + int(np.argmax(inband[DC_BINS:]))
    if not sig_lo <= peak_bin <= sig_hi:
        raise RecordError(f"largest in-band line is at bin {peak_bin}, not at the tone (bin {tone_bin})")
    # excluded bins at their neighbours' density
    inband[:DC_BINS] = inband[DC_BINS:2 * DC_BINS].mean()
    inband[sig_lo:sig_hi + 1] = 0.5 * (inband[sig_lo - 1] + inband[sig_hi + 1])
    noise = inband.sum()
    if noise <= 0:
        raise RecordError("no in-band noise: the record is not a modulator's")
    if reference is not None:
        ref = np.asarray(reference, dtype=float).ravel()
        if ref.size != n:
            raise RecordError(f"reference has {ref.size} samples, record {n}")
        if np.dot(b - b.mean(), (ref - ref.mean()) * w) <= 0:
            raise RecordError("the tone is reversed against the input: the loop's sign is wrong")
    scale = 16.0 / (3.0 * n * n)   # one-sided periodogram to power: 2 / (n sum(w^2))
    return float(signal * scale), float(noise * scale)


def sndr_db(record, fs: float, band: float, tone_bin: int,
            expect_len: int | None = None, reference=None) -> float:
    """In-band SNDR in dB of a Hann-windowed record with a tone at tone_bin (see inband_powers)."""
    signal, noise = inband_powers(record, fs, band, tone_bin, expect_len, reference)
    return float(10 * np.log10(signal / noise))


def line_power(record, fs: float, band: float, tone_bin: int,
               expect_len: int | None = None) -> tuple[float, float]:
    """Power (FS^2) of the line at tone_bin (its three Hann bins) in a record that need not hold
    the tone at all, and the power that three in-band bins hold from noise alone (three times the
    median in-band bin, the window's DC lobe and the tone's bins left out): the line is resolved
    only where it stands clear of that floor."""
    b = as_bits(record)
    n = b.size
    if expect_len is not None and n != expect_len:
        raise RecordError(f"record has {n} decisions, {expect_len} expected (truncated?)")
    band_bin = int(np.floor(band / fs * n))
    lo, hi = tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH
    if lo < DC_BINS or hi >= band_bin:
        raise RecordError(f"tone bin {tone_bin} lies outside the band's usable bins of a {n}-decision record")
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    spec = np.abs(np.fft.rfft((b - b.mean()) * w)) ** 2 * 16.0 / (3.0 * n * n)
    rest = np.delete(spec[DC_BINS:band_bin + 1], np.arange(lo, hi + 1) - DC_BINS)
    return float(spec[lo:hi + 1].sum()), float(3 * np.median(rest))


def mean_error_pct(record, x_fs: float, expect_len: int | None = None) -> float:
    """|bitstream mean - x| in % of full scale, for a DC input x in units of full scale."""
    return abs(mean_fs(record, expect_len) - x_fs) * 100.0


def read_record(path) -> np.ndarray:
    """Read a bitstream file: one decision a line (or ngspice wrdata 'time value' pairs); a line
    that does not parse is an error, as is a file with no decision."""
    bits = []
    with open(path) as f:
        for k, line in enumerate(f, 1):
            s = line.split()
            if not s:
                continue
            try:
                v = float(s[-1])
            except ValueError as e:
                raise RecordError(f"{path}:{k}: unparsed line {line.strip()!r}") from e
            bits.append(v)
    if not bits:
        raise RecordError(f"{path}: no decision in the file")
    return np.array(bits)
