"""Gain and phase matching of an I/Q pair of modulators at one tone, and its image rejection.

tone_amplitude(record, tone_bin, n) returns a record's complex tone amplitude A, such that the
record holds |A| sin(2 pi tone_bin i / n + angle(A)): the single DFT bin of a coherent record,
which over a whole number of periods is also the least-squares sine fit at that frequency.
match(a_i, a_q) returns the gain error 20 log10(g) dB and the phase error angle(A_Q / A_I) in
degrees, g = |A_Q| / |A_I|, and the image rejection ratio

    IRR = 10 log10((1 + 2 g cos(phi) + g^2) / (1 - 2 g cos(phi) + g^2))

which is infinite for an exact match. worst(matches) returns the largest |gain error|, the
largest |phase error| and the least IRR over the pairs.

A record that can't be judged (empty, non-finite, not of the coherent length n, a tone bin outside
1 .. n/2 - 1, or no tone at all) raises RecordError; no default figure is ever returned.
"""

import math
from typing import NamedTuple

import numpy as np

from sdm.spectrum import RecordError


class Match(NamedTuple):
    gain_db: float          # 20 log10(|A_Q| / |A_I|), signed
    phase_deg: float        # angle(A_Q / A_I), signed, in (-180, 180]
    irr_db: float


def tone_amplitude(record, tone_bin: int, n: int) -> complex:
    """Complex amplitude of the tone at tone_bin of a coherent record of exactly n samples."""
    x = np.asarray(record, dtype=float).ravel()
    if x.size == 0:
        raise RecordError("empty record")
    if x.size != n:
        raise RecordError(f"record has {x.size} samples, {n} expected (the tone's coherent length)")
    if not np.all(np.isfinite(x)):
        raise RecordError("record holds non-numbers")
    if not 0 < tone_bin < n / 2:
        raise RecordError(f"tone bin {tone_bin} is not between 1 and {n // 2 - 1} for {n} samples")

    # the sine reference: x = |A| sin(wt + angle A) gives exactly A over a whole number of periods
    a = 2j * np.dot(x, np.exp(-2j * np.pi * tone_bin * np.arange(n) / n)) / n
    if not abs(a) > 0:
        raise RecordError(f"no tone at bin {tone_bin}")
    return complex(a)


def irr_db(g: float, phase_rad: float) -> float:
    """Image rejection ratio, dB, of a gain ratio g and a phase error (rad); inf for a match."""
    num = 1 + 2 * g * math.cos(phase_rad) + g * g
    den = 1 - 2 * g * math.cos(phase_rad) + g * g
    return math.inf if den <= 0 else 10 * math.log10(num / den)


def match(a_i: complex, a_q: complex) -> Match:
    """Gain and phase error of channel Q against channel I, and the pair's IRR."""
    if not (abs(a_i) > 0 and abs(a_q) > 0 and math.isfinite(abs(a_i)) and math.isfinite(abs(a_q))):
        raise RecordError(f"tone amplitudes {a_i!r}, {a_q!r} can't be compared")
    ratio = a_q / a_i
    g = abs(ratio)
    phase = math.atan2(ratio.imag, ratio.real)
    return Match(20 * math.log10(g), math.degrees(phase), irr_db(g, phase))


def worst(matches) -> Match:
    """The largest |gain error|, the largest |phase error| and the least IRR over the pairs."""
    matches = list(matches)
    if not matches:
        raise RecordError("no pair to judge")
    return Match(max(abs(m.gain_db) for m in matches), max(abs(m.phase_deg) for m in matches),
                 min(m.irr_db for m in matches))
