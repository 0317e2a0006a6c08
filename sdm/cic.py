"""The decimator's words (logic/cic_iq.sv): their droop and their SNDR beside the bitstream's.

The sinc3 decimator by 4 has the amplitude response
    |H(f)| = | sin(4 pi f / fs) / (4 sin(pi f / fs)) |^3       (1 at DC, fs the bitstream's rate)
and a word of 64 LSB is full scale.

    droop_db(f)                      the response in dB at f (Hz)
    sndr(bits, words)                the bitstream's SNDR and the words' SNDR with the droop
                                     divided out, over the same band and tone (dB)

Command line (prints `name = value` lines, exits non-zero on a record that can't be judged):
    python3 sdm/cic.py BITS WORDS    BITS: one `bit_i bit_q` a line; WORDS: one `word_i word_q` a
                                     line; tone at bin 331 of the bits' record
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdm.spectrum import RecordError, sample_powers, sndr_db  # noqa: E402

FS = 6.4e6
BAND = 200e3
RATIO = 4
ORDER = 3
FULL_SCALE = RATIO ** ORDER          # LSB of a full-scale word
TONE = 331


def response(f: float) -> float:
    """Amplitude response of sinc3 by 4 at f (Hz), 1 at DC."""
    x = np.pi * f / FS
    if abs(np.sin(x)) < 1e-15:
        return 1.0
    return float(abs(np.sin(RATIO * x) / (RATIO * np.sin(x))) ** ORDER)


def droop_db(f: float) -> float:
    return 20.0 * np.log10(response(f))


def sndr(bits, words, tone_bin: int = TONE) -> tuple[float, float]:
    """(bitstream SNDR, words' SNDR droop-corrected) in dB. bits: the decisions (1/0 or +1/-1) of a
    record of n; words: its n / RATIO words in LSB."""
    b = np.asarray(bits, dtype=float).ravel()
    w = np.asarray(words, dtype=float).ravel()
    if w.size == 0 or b.size != RATIO * w.size:
        raise RecordError(f"{b.size} decisions and {w.size} words: {RATIO} decisions a word expected")
    if np.any(np.abs(w) > FULL_SCALE) or np.any(w != np.round(w)):
        raise RecordError("words beyond full scale or not whole LSB")
    bit_db = sndr_db(b, FS, BAND, tone_bin)
    signal, noise = sample_powers(w / FULL_SCALE, FS / RATIO, BAND, tone_bin, response=response)
    return bit_db, float(10 * np.log10(signal / noise))


def read_pairs(path) -> np.ndarray:
    rows = []
    for k, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 2:
            raise RecordError(f"{path}:{k}: `{line}` is not two numbers")
        try:
            rows.append([int(parts[0]), int(parts[1])])
        except ValueError:
            raise RecordError(f"{path}:{k}: `{line}` is not two whole numbers") from None
    if not rows:
        raise RecordError(f"{path} is empty")
    return np.array(rows)


def main(argv) -> int:
    if len(argv) != 3:
        print("usage: python3 sdm/cic.py BITS WORDS", file=sys.stderr)
        return 2
    try:
        bits, words = read_pairs(argv[1]), read_pairs(argv[2])
        for k, name in enumerate("iq"):
            bit_db, word_db = sndr(bits[:, k], words[:, k])
            print(f"bit_sndr_{name}_db = {bit_db:.2f}")
            print(f"word_sndr_{name}_db = {word_db:.2f}")
    except (RecordError, OSError) as e:
        print(f"sdm/cic.py: {e}", file=sys.stderr)
        return 1
    for f in (32e3, 100e3, 200e3):
        print(f"droop_{int(f / 1e3)}k_db = {droop_db(f):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
