"""Model against transistors, state by state: the held integrator outputs of a transistor record
and of the model run on the same inputs from the same reset state (review F5).

compare(transistor, model) takes two (y, v1, v2) triples, each array indexed by decision j: y[j]
is decision j (+1/-1; y[0] is the reset's +1) and v1[j], v2[j] are the differential outputs that
it was taken on (volts; v[0] is the reset state). Both loops see the same decisions y[0..d-1] up
to the first differing decision d, so their states 1..d are comparable. It returns

    cycles      d, the index of the first differing decision (the record's length if none)
    v1_rms_pct  RMS of (v1 model - v1 transistor) over states 1..d, in % of the transistor's
    v2_rms_pct  RMS of v1 over the same states; likewise for v2
    rms_pct     the larger of the two

wrong_decisions(y, v2, margin) counts the decisions j >= 1 whose sign disagrees with the held v2
they were taken on although |v2| exceeds margin: a comparator, latch or register that failed
(or a simulation that lost an edge), not a loop that differs from the model.

A record shorter than two decisions, arrays of unequal length, values that are not numbers, a
decision 0 that is not the reset's +1, or a transistor state that stays at zero is refused with
RecordError, never answered with a default.
"""

import numpy as np

from sdm.spectrum import RecordError


def _triple(name, t):
    try:
        y, v1, v2 = (np.asarray(a, dtype=float).ravel() for a in t)
    except (TypeError, ValueError) as e:
        raise RecordError(f"{name}: not three arrays (y, v1, v2)") from e
    if not (y.size == v1.size == v2.size) or y.size < 2:
        raise RecordError(f"{name}: y, v1, v2 of {y.size}, {v1.size}, {v2.size} values; at least 2 each")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))) or not np.all(np.isin(y, (-1.0, 1.0))):
        raise RecordError(f"{name}: states that are not numbers or decisions other than +1/-1")
    if y[0] != 1.0:
        raise RecordError(f"{name}: decision 0 is {y[0]:+.0f}, not the reset's +1")
    return y, v1, v2


def compare(transistor, model) -> dict:
    """State-by-state comparison of a transistor record and the model (see the module's text)."""
    yt, v1t, v2t = _triple("transistor record", transistor)
    ym, v1m, v2m = _triple("model record", model)
    if yt.size != ym.size:
        raise RecordError(f"records of {yt.size} and {ym.size} decisions")
    differ = np.nonzero(yt != ym)[0]
    d = int(differ[0]) if differ.size else yt.size
    last = min(d, yt.size - 1)
    out = {"cycles": d}
    for name, vt, vm in (("v1", v1t, v1m), ("v2", v2t, v2m)):
        ref = np.sqrt(np.mean(vt[1:last + 1] ** 2))
        if ref == 0.0:
            raise RecordError(f"transistor {name} stays at zero over states 1..{last}")
        out[f"{name}_rms_pct"] = float(100 * np.sqrt(np.mean((vm[1:last + 1] - vt[1:last + 1]) ** 2)) / ref)
    out["rms_pct"] = max(out["v1_rms_pct"], out["v2_rms_pct"])
    return out


def wrong_decisions(y, v2, margin: float) -> int:
    """Decisions j >= 1 of the opposite sign to v2[j] where |v2[j]| > margin (see the module's text)."""
    y = np.asarray(y, dtype=float).ravel()
    v2 = np.asarray(v2, dtype=float).ravel()
    if y.size != v2.size or y.size < 2 or not np.all(np.isfinite(v2)) or not np.all(np.isin(y, (-1.0, 1.0))):
        raise RecordError(f"decisions and states of {y.size} and {v2.size}: not a record to check")
    return int(np.sum((np.abs(v2[1:]) > margin) & (np.sign(v2[1:]) != y[1:])))
