"""Decisions from a whole-modulator transient: reads the ngspice wrdata file that the dc and sine
decks write (columns: time dout time rst) and returns the bitstream.

The logic releases the integrators (rst falls) at the end of a p1. Decision 0 is the one that the
comparator's latch holds under reset (y = +1, forced by rstb): it drives both DACs in the first p2
after release and dout registers it on that p2's rise, about 3 ns after the release. Decision j
is registered on the j-th p2 rise after it and held for a clock, so it is read at
t_release + 0.5 T + j T, a clock rise, midway between p2 rises, where dout is steady. These are
the decisions y[0], y[1], ... of sdm/loop.py, which starts from the same reset state
(tests/test_record.py). A record without a release, one that ends before the last decision, or
one whose decision 0 is not the forced +1 (reading instants a clock off, or a comparator that was
not reset) is an error.

The integrator outputs that decision j is taken on are held from the gap before the p1 that ends
at t_release + j T through that p1 (the comparator decides in the gap, on pc's rise; int1 and
int2 integrate in p2): states() reads the
differential v1 and v2 there, 5 % of a clock before that p1 ends, from the deck's second record
(columns: time v1p time v1n time v2p time v2n). State 0 is the reset state.

v2 in p1 differs from v2 in the gap by up to 0.4 mV (about 0.08 % of v2 and -0.12 mV at tt, most
likely OTA2's finite gain against p1's loads), so the comparator's own input is read separately: decided_v2() takes v2 just before each rise of pc
(a third record, columns: time pc) in the clock before that state's reading.
"""

import numpy as np

from sdm.spectrum import RecordError

TCLK = 1 / 6.4e6
Y_RST = 1.0         # decision 0: the comparator's latch under reset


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
    """Decisions skip .. skip + count - 1 after the release (+1/-1; decision 0 is the forced one),
    the times they were read at and the release time."""
    a = load_wrdata(path, 2)
    t, dout, rst = a[:, 0], a[:, 1], a[:, 2]
    t_rel = release_time(t, rst, vdd)
    ts = t_rel + 0.5 * tclk + np.concatenate([[0], skip + np.arange(count)]) * tclk
    if ts[-1] > t[-1]:
        raise RecordError(f"record ends at {t[-1] * 1e6:.2f} us, before decision {skip + count - 1} "
                          f"({ts[-1] * 1e6:.2f} us): truncated")
    v = np.interp(ts, t, dout)
    if np.any(np.abs(v - vdd / 2) < 0.3 * vdd):
        raise RecordError("dout is between levels at a read instant: the register or timing is wrong")
    bits = np.where(v > vdd / 2, 1.0, -1.0)
    if bits[0] != Y_RST:
        raise RecordError(f"decision 0 after the release is {bits[0]:+.0f}, not the reset's {Y_RST:+.0f}: "
                          "the reading instants are a clock off or the comparator was not reset")
    return bits[1:], ts[1:], t_rel


STATE_LEAD = 0.05   # states are read this share of a clock before the p1 that holds them ends


def states(path, t_rel: float, count: int, tclk: float = TCLK):
    """Differential v1 and v2 that decisions 0 .. count - 1 are taken on (see the module's text)."""
    a = load_wrdata(path, 4)
    t = a[:, 0]
    ts = t_rel + (np.arange(count) - STATE_LEAD) * tclk
    if ts[-1] > t[-1] or ts[0] < t[0]:
        raise RecordError(f"state record spans {t[0] * 1e6:.2f} to {t[-1] * 1e6:.2f} us, states needed "
                          f"from {ts[0] * 1e6:.2f} to {ts[-1] * 1e6:.2f} us: truncated")
    v1 = np.interp(ts, t, a[:, 1]) - np.interp(ts, t, a[:, 2])
    v2 = np.interp(ts, t, a[:, 3]) - np.interp(ts, t, a[:, 4])
    return v1, v2


PC_LEAD = 0.1e-9    # v2 is read this long before pc crosses vdd/2


def decided_v2(states_path, pc_path, t_rel: float, count: int, vdd: float, tclk: float = TCLK):
    """Differential v2 at the instant that decisions 1 .. count - 1 are taken, and state 0's v2
    for the reset's decision 0 (see the module's text). A clock without a rise of pc is an error."""
    s = load_wrdata(states_path, 4)
    c = load_wrdata(pc_path, 1)
    t, v2 = s[:, 0], s[:, 3] - s[:, 4]
    tp, pc = c[:, 0], c[:, 1]
    up = np.nonzero((pc[:-1] < vdd / 2) & (pc[1:] >= vdd / 2))[0]
    rises = tp[up] + (vdd / 2 - pc[up]) / (pc[up + 1] - pc[up]) * (tp[up + 1] - tp[up])
    t0 = t_rel - STATE_LEAD * tclk
    if t0 < t[0] or t0 > t[-1]:
        raise RecordError(f"state record spans {t[0] * 1e6:.2f} to {t[-1] * 1e6:.2f} us, state 0 needed "
                          f"at {t0 * 1e6:.2f} us: truncated")
    out = np.empty(count)
    out[0] = np.interp(t0, t, v2)
    for j in range(1, count):
        end = t_rel + (j - STATE_LEAD) * tclk
        k = rises[(rises > end - tclk) & (rises <= end)]
        if k.size == 0:
            raise RecordError(f"no rise of pc in the clock before state {j} ({end * 1e6:.3f} us)")
        if k[-1] - PC_LEAD < t[0] or end > t[-1]:
            raise RecordError(f"state record ends before decision {j}: truncated")
        out[j] = np.interp(k[-1] - PC_LEAD, t, v2)
    return out
