"""Decisions from a whole-modulator transient: reads the ngspice wrdata file that the dc and sine
decks write (columns: time dout time rst) and returns the bitstream.

The logic releases the integrators (rst falls) at the end of a p1; the first decision after release
is made in the next p1 and registered on dout at the following p2 rise, where it stays until the
next p2 rise. Decision j is therefore read at t_release + 1.5 T + j T, a clock rise, where dout is
steady. A record without a release, or one that ends before the last decision, is an error.
"""

import numpy as np

from sdm.spectrum import RecordError

TCLK = 1 / 6.4e6


def load_wrdata(path, nvec: int) -> np.ndarray:
    """Columns of a wrdata file with nvec vectors: returns an array (time, v1, v2, ...)."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise RecordError(f"{path}: can't read the simulation record: {e}") from e
    if a.shape[0] < 2 or a.shape[1] != 2 * nvec:
        raise RecordError(f"{path}: {a.shape[1] if a.ndim == 2 else 0} columns, {2 * nvec} expected")
    return np.column_stack([a[:, 0]] + [a[:, 2 * k + 1] for k in range(nvec)])


def release_time(t, rst, vdd: float) -> float:
    """Time at which rst falls through vdd/2 for the last time."""
    hi = rst > vdd / 2
    falls = np.nonzero(hi[:-1] & ~hi[1:])[0]
    if falls.size == 0:
        raise RecordError("rst never falls: the integrators were not released")
    k = falls[-1]
    return float(t[k] + (t[k + 1] - t[k]) * (rst[k] - vdd / 2) / (rst[k] - rst[k + 1]))


def decisions(path, vdd: float, count: int, skip: int = 0, tclk: float = TCLK):
    """The count decisions (+1/-1) after the first skip ones that follow the release, and the times
    they were read at."""
    a = load_wrdata(path, 2)
    t, dout, rst = a[:, 0], a[:, 1], a[:, 2]
    t_rel = release_time(t, rst, vdd)
    ts = t_rel + 1.5 * tclk + (skip + np.arange(count)) * tclk
    if ts[-1] > t[-1]:
        raise RecordError(f"record ends at {t[-1] * 1e6:.2f} us, before decision {skip + count} "
                          f"({ts[-1] * 1e6:.2f} us): truncated")
    v = np.interp(ts, t, dout)
    if np.any(np.abs(v - vdd / 2) < 0.3 * vdd):
        raise RecordError("dout is between levels at a read instant: the register or timing is wrong")
    return np.where(v > vdd / 2, 1.0, -1.0), ts, t_rel
