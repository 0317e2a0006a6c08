"""The dc bench (a signoff command bench): bitstream mean of the whole modulator on transistors for
DC inputs of -0.5, +0.25 and +0.5 FS, 256 decisions from the first decision after reset (or COUNT:
python3 sdm/dcbench.py [COUNT], the README's demo runs 128).

It writes one deck a input from the template benches/dc.sp (its includes inlined, its xdc set),
headed by $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs the three as parallel single-thread
ngspice runs in $SIGNOFF_DIR/x*/ (finding R9), at a lower scheduling priority than the sine
record. Prints:
    mean_m050, mean_p025, mean_p050   bitstream means (units of FS)
    err_pos_pct, err_neg_pct          |mean - x| in % FS at x = +0.5 and -0.5 FS
    idd_ua                            average vdd current while converting, IBIAS included (the bench's
                                      IBIAS source draws from vdd), at x = +0.25 FS
    model_mean_*                      the real-number model's means on the same inputs, 256 decisions
                                      from the same reset state, its parameters from its own block
                                      runs at this corner (sdm/blockruns.py, run beside the three
                                      transients, written to $SIGNOFF_DIR/params.txt)
    agree_pct                         the largest |model mean - transistor mean| over the three, % FS
    traj_cycles_*, traj_rms_pct_*     the held v1 and v2 of each record against the model's states
                                      on the same input from the same reset (sdm/trajectory.py):
                                      the first differing decision, and the RMS state difference
                                      before it in % of the transistor's own RMS (review F5). The
                                      model runs here without its thermal noise ESTIMATE (params_
                                      quiet.txt), because the transient has none
    traj_cycles, traj_rms_pct         the least and the largest of those over the three inputs
    iterations_per_clock, timepoints_per_clock, cpu_s_per_clock
                                      ngspice's own counts of the three transients (mean), a clock
                                      of the whole modulator
    wrong_decisions                   decisions of the opposite sign to the held v2 they were taken
                                      on, |v2| > MARGIN, over the three records (a comparator, latch
                                      or register that failed)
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
from sdm.model import ModelError, dc_means, read_params, run, write_params  # noqa: E402
from sdm.record import TCLK, decisions, states  # noqa: E402
from sdm.spectrum import RecordError, mean_error_pct  # noqa: E402
from sdm.trajectory import compare, wrong_decisions  # noqa: E402

INPUTS = {"m050": -0.5, "p025": 0.25, "p050": 0.5}
COUNT = 256
MARGIN = 0.02   # V: four times the comparator's offset sigma under mismatch
NICE = 5        # below the sine record, the longest single run of a sign-off


def clocks_of(count: int) -> float:
    """Clocks a dc transient simulates: released at 12.75 clocks, decision count - 1 read at
    count + 12.25, the run ending 0.75 of a clock later (benches/dc.sp: 269 for 256)."""
    return 12.75 + count + 0.25


def write_deck(run: Path, x: float, count: int) -> Path:
    deck = decks.write(ROOT / "benches" / "dc.sp", run, {"xdc": x})
    if count != COUNT:
        decks.set_stop(deck, clocks_of(count), TCLK)
    return deck


def idd_of(log: str) -> float:
    m = re.search(r"^idd_vdd_ua = (\S+)", log, re.MULTILINE)
    if not m:
        raise RecordError("the run printed no idd_vdd_ua")
    return float(m.group(1))


def main() -> int:
    count = int(sys.argv[1]) if len(sys.argv) > 1 else COUNT
    if not 16 <= count <= COUNT:
        print(f"usage: python3 sdm/dcbench.py [COUNT], 16 <= COUNT <= {COUNT}", file=sys.stderr)
        return 2
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    procs = {}
    for name, x in INPUTS.items():
        deck = write_deck(top / f"x{name}", x, count)
        procs[name] = (decks.start(deck, nice=NICE), deck)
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
        bits, traj, wrong = {}, {}, 0
        quiet = read_params(params)
        quiet["noise"] = 0
        quiet = write_params(top / "params_quiet.txt", quiet,
                             title="params.txt with the thermal noise ESTIMATE off (trajectories)")
        for name, x in INPUTS.items():
            bits[name], _, t_rel = decisions(top / f"x{name}" / "dc.txt", vdd, count)
            v1, v2 = states(top / f"x{name}" / "states.txt", t_rel, count)
            traj[name] = compare((bits[name], v1, v2), run(quiet, x, count, state=True))
            wrong += wrong_decisions(bits[name], v2, MARGIN)
            print(f"mean_{name} = {bits[name].mean():.5f}")
        model = dict(zip(INPUTS, dc_means(params, list(INPUTS.values()), count)))
        for name in INPUTS:
            print(f"model_mean_{name} = {model[name]:.5f}")
        for name in INPUTS:
            print(f"traj_cycles_{name} = {traj[name]['cycles']}")
            print(f"traj_rms_pct_{name} = {traj[name]['rms_pct']:.3f}")
        print(f"traj_cycles = {min(t['cycles'] for t in traj.values())}")
        print(f"traj_rms_pct = {max(t['rms_pct'] for t in traj.values()):.3f}")
        print(f"wrong_decisions = {wrong}")
        idd = idd_of((top / "xp025" / "run.log").read_text(errors="replace"))
        acct = [decks.accounting((top / f"x{n}" / "run.log").read_text(errors="replace")) for n in INPUTS]
        for k in ("iterations", "timepoints", "cpu_s"):
            print(f"{k}_per_clock = {sum(a[k] for a in acct) / len(acct) / clocks_of(count):.3f}")
        print(f"t_release_ns = {t_rel * 1e9:.3f}")
        print(f"err_pos_pct = {mean_error_pct(bits['p050'], 0.5, count):.3f}")
        print(f"err_neg_pct = {mean_error_pct(bits['m050'], -0.5, count):.3f}")
        print(f"agree_pct = {100 * max(abs(model[n] - bits[n].mean()) for n in INPUTS):.3f}")
        print(f"idd_ua = {idd:.3f}")
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
