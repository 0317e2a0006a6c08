"""Writes tests/cases/dc_records_tt.txt and dc_records_tt.params (generated files, committed with
this generator) from a dc bench run folder at tt:

    python3 tests/cases/make_dc_records.py build/signoff/sdm/spec/dc/tt "the CI run of commit abc1234"

dc_records_tt.txt holds each of the three transistor records as the dc bench reads it (sdm/record.py:
decisions 0..255 and the held v1, v2 they were taken on), a row a decision: input (FS), j, y, v1,
v2. dc_records_tt.params is the run's params.txt, the model's parameters from the same corner's
block decks. tests/test_trajectory.py holds the right and wrong models against them.
"""
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from sdm.record import decisions, states  # noqa: E402

INPUTS = {"m050": -0.5, "p025": 0.25, "p050": 0.5}
COUNT = 256


def main(run: Path, what: str) -> None:
    rows = []
    for name, x in INPUTS.items():
        y, _, t_rel = decisions(run / f"x{name}" / "dc.txt", 1.8, COUNT)
        v1, v2 = states(run / f"x{name}" / "states.txt", t_rel, COUNT)
        rows += [(x, j, y[j], v1[j], v2[j]) for j in range(COUNT)]
    np.savetxt(HERE / "dc_records_tt.txt", np.array(rows), fmt=["%.2f", "%d", "%d", "%.6e", "%.6e"],
               header=f"dc bench records at tt from {what} (tests/cases/make_dc_records.py)\n"
                      "input_fs j y v1_v v2_v")
    shutil.copyfile(run / "params.txt", HERE / "dc_records_tt.params")


if __name__ == "__main__":
    main(Path(sys.argv[1]), sys.argv[2])
