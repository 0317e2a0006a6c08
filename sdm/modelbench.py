"""The model bench (a signoff command bench; architecture, section 6): at the corner that signoff
gives, runs the block decks that set the real-number model's parameters (sdm/blockruns.py; the
comparator with its fixed-seed mismatch draw COMP_SEED, review F7), writes
them to $SIGNOFF_DIR/params.txt beside the result, and runs the model (model/sdm_model.sv through
sdm/model.py) at 65536 samples, -8 ... -1 dBFS in 0.5 dB steps, tone at bin 331, each amplitude
averaged over 8 tone phases. Prints:
    sndr_mX_XX          SNDR at each amplitude, dB (model; thermal noise an ESTIMATE)
    sndr_peak_db        the peak over the sweep
    peak_dbfs           the amplitude of the peak
and each parameter with its source as a comment line. Exits non-zero when a block run fails, a
figure is missing, a parameter is not valid or the model can't run (build it: make model).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm.blockruns import COMP_SEED, block_parameters  # noqa: E402
from sdm.model import ModelError, print_sweep, sweep  # noqa: E402
from sdm.spectrum import RecordError  # noqa: E402


def main() -> int:
    top = Path(os.environ["SIGNOFF_DIR"])
    try:
        params = block_parameters(top, comp_seed=COMP_SEED)
        for line in params.read_text().splitlines():
            if not line.startswith("#"):
                print(f"# parameter {line}")
        r = sweep(params)
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print_sweep(r)
    return 0


if __name__ == "__main__":
    sys.exit(main())
