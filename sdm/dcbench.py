"""The dc bench (a signoff command bench): bitstream mean of the whole modulator on transistors for
DC inputs of -0.5, +0.25 and +0.5 FS, 256 decisions from the first decision after reset.

It writes one deck a input from the template benches/dc.sp (its includes inlined, its xdc set),
headed by $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs the three as parallel single-thread
ngspice runs in $SIGNOFF_DIR/x*/ (finding R9). Prints:
    mean_m050, mean_p025, mean_p050   bitstream means (units of FS)
    err_pos_pct, err_neg_pct          |mean - x| in % FS at x = +0.5 and -0.5 FS
    idd_ua                            average vdd current while converting, IBIAS included (the bench's
                                      IBIAS source draws from vdd), at x = +0.25 FS
    model_mean_*                      the real-number model's means on the same inputs, 256 decisions
                                      from the same reset state, its parameters from its own block
                                      runs at this corner (sdm/blockruns.py, run beside the three
                                      transients, written to $SIGNOFF_DIR/params.txt)
    agree_pct                         the largest |model mean - transistor mean| over the three, % FS
Exits non-zero when a run fails, its record can't be read or the model can't run.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import decks  # noqa: E402
from sdm.blockruns import block_parameters  # noqa: E402
from sdm.model import ModelError, dc_means  # noqa: E402
from sdm.record import decisions  # noqa: E402
from sdm.spectrum import RecordError, mean_error_pct  # noqa: E402

INPUTS = {"m050": -0.5, "p025": 0.25, "p050": 0.5}
COUNT = 256


def write_deck(run: Path, x: float) -> Path:
    return decks.write(ROOT / "benches" / "dc.sp", run, {"xdc": x})


def idd_of(log: str) -> float:
    m = re.search(r"^idd_vdd_ua = (\S+)", log, re.MULTILINE)
    if not m:
        raise RecordError("the run printed no idd_vdd_ua")
    return float(m.group(1))


def main() -> int:
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    procs = {}
    for name, x in INPUTS.items():
        deck = write_deck(top / f"x{name}", x)
        procs[name] = (decks.start(deck), deck)
    # meanwhile, the model's parameters from its own block runs at this corner
    try:
        params = block_parameters(top)
    except (RecordError, ModelError) as e:
        params = e
    failed = []
    for name, (p, deck) in procs.items():
        try:
            decks.finish(p, deck)
        except RecordError as e:
            failed.append(str(e))
    if isinstance(params, Exception):
        failed.append(f"block runs for the model: {params}")
    if failed:
        print("error: " + "; ".join(failed), file=sys.stderr)
        return 1
    try:
        bits = {}
        for name in INPUTS:
            bits[name], _, t_rel = decisions(top / f"x{name}" / "dc.txt", vdd, COUNT)
            print(f"mean_{name} = {bits[name].mean():.5f}")
        model = dict(zip(INPUTS, dc_means(params, list(INPUTS.values()), COUNT)))
        for name in INPUTS:
            print(f"model_mean_{name} = {model[name]:.5f}")
        idd = idd_of((top / "xp025" / "run.log").read_text(errors="replace"))
        print(f"t_release_ns = {t_rel * 1e9:.3f}")
        print(f"err_pos_pct = {mean_error_pct(bits['p050'], 0.5, COUNT):.3f}")
        print(f"err_neg_pct = {mean_error_pct(bits['m050'], -0.5, COUNT):.3f}")
        print(f"agree_pct = {100 * max(abs(model[n] - bits[n].mean()) for n in INPUTS):.3f}")
        print(f"idd_ua = {idd:.3f}")
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
