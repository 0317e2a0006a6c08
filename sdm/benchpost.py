"""Post script of the start-up deck (signoff runs it after each run, in the project's root, with
the run's folder in $SIGNOFF_DIR). It prints its figures as 'name = number' and exits non-zero when
the record can't be judged.

    python3 sdm/benchpost.py startup   reads startup.txt: cycles until both output CMs stay in vcm +/- 50 mV,
                                       judged at the end of each phase (the ~1 ns switching kicks at the
                                       phase edges are not the common mode that the CMFB holds)
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sdm.record import TCLK, load_wrdata  # noqa: E402
from sdm.spectrum import RecordError  # noqa: E402

CM_WINDOW = 0.05


def env_float(name: str) -> float:
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as e:
        raise RecordError(f"${name} is not set to a number") from e


def startup(run: Path) -> None:
    vcm = env_float("SIGNOFF_VCM")
    a = load_wrdata(run / "startup.txt", 2)
    # the bench clock rises at 0.25 T + k T and falls half a period later: read each phase's end
    # 5 % of a period before the edge that closes it
    ends = np.sort(np.concatenate([np.arange(0.2, a[-1, 0] / TCLK, 1.0),
                                   np.arange(0.7, a[-1, 0] / TCLK, 1.0)])) * TCLK
    t = ends
    cm1, cm2 = np.interp(ends, a[:, 0], a[:, 1]), np.interp(ends, a[:, 0], a[:, 2])
    out = (np.abs(cm1 - vcm) > CM_WINDOW) | (np.abs(cm2 - vcm) > CM_WINDOW)
    if not out.any():
        raise RecordError("common modes never left the window: the supply ramp is missing")
    last = np.nonzero(out)[0][-1]
    if last >= len(t) - 1 or t[-1] - t[last] < 16 * TCLK:
        raise RecordError(f"common modes still outside vcm +/- {CM_WINDOW * 1e3:.0f} mV within 16 "
                          f"clocks of the record's end ({t[-1] * 1e6:.2f} us): not settled")
    print(f"cm1_end_v = {cm1[-1]:.4f}")
    print(f"cm2_end_v = {cm2[-1]:.4f}")
    print(f"cycles = {t[last + 1] / TCLK:.2f}")
    print(f"phase_ends_read = {len(t)}")


def main() -> int:
    if len(sys.argv) != 2 or sys.argv[1] != "startup":
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        startup(run)
    except RecordError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
