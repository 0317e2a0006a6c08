"""The dc bench (a signoff command bench): bitstream means of the whole modulator on transistors
for DC inputs of -0.5, +0.25 and +0.5 FS, 256 decisions from the first decision after reset (or
COUNT: python3 sdm/dcbench.py [COUNT] [--jobs N]; the README's demo runs 128 with three jobs).

The +0.5 and -0.5 FS records are one run of the I/Q pair (benches/dc_iq.sp: I at +0.5 FS, Q at
-0.5 FS, from one reset); the +0.25 FS record is a run of the single channel (benches/dc.sp). Each
deck is written with its includes inlined, headed by $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and
runs as a single-thread ngspice run in $SIGNOFF_DIR/iq/ and xp025/, then the model's block decks at
this corner (sdm/blockruns.py): one run at a time (signoff counts a command bench as one core),
at a lower scheduling priority than the sine record. Prints:
    mean_m050, mean_p025, mean_p050   bitstream means (units of FS)
    err_pos_pct, err_neg_pct          |mean - x| in % FS at x = +0.5 (I of the pair) and -0.5 FS
                                      (Q of the pair)
    idd_ua                            average vdd current of the single channel while converting,
                                      IBIAS included (the bench's IBIAS source draws from vdd), at
                                      x = +0.25 FS
    idd_iq_ua                         the same for the pair, both IBIAS sources included
    model_mean_*                      the real-number model's means on the same inputs, 256 decisions
                                      from the same reset state, its parameters from its own block
                                      runs at this corner (written to $SIGNOFF_DIR/params.txt)
    agree_pct                         the largest |model mean - transistor mean| over the three, % FS
    traj_cycles_*, traj_rms_pct_*     the held v1 and v2 of each record against the model's states
                                      on the same input from the same reset (sdm/trajectory.py):
                                      the first differing decision, and the RMS state difference
                                      before it in % of the transistor's own RMS (review F5). The
                                      model runs here without its thermal noise ESTIMATE (params_
                                      quiet.txt), because the transient has none
    traj_cycles, traj_rms_pct         the least and the largest of those over the three records
    iterations_per_clock, timepoints_per_clock, cpu_s_per_clock
                                      ngspice's own counts a clock: of the single channel's run,
                                      and of the pair's (suffix _iq)
    wrong_decisions                   decisions of the opposite sign to the v2 they were taken on
                                      (read just before pc rises, sdm/record.py's decided_v2),
                                      |v2| beyond the comparator's resolution, over the three
                                      records (a comparator, latch or register that failed)
    margin_mv                         that resolution: resolution_mv of the comparator deck at this
                                      corner (benches/comp.sp, one of the block decks), the least
                                      held v2 on OTA2's output that it decides right from either
                                      previous decision
Exits non-zero when a run fails, its record can't be read or the model can't run.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sdm import decks  # noqa: E402
from sdm.blockruns import comp_resolution, params_file, write_blocks  # noqa: E402
from sdm.model import ModelError, dc_means, read_params, run, write_params  # noqa: E402
from sdm.record import TCLK, decided_v2, decisions, states  # noqa: E402
from sdm.spectrum import RecordError, mean_error_pct  # noqa: E402
from sdm.trajectory import compare, wrong_decisions  # noqa: E402

# record -> (input, run folder, decision file, state file, pc file); the pair's I and Q share one run
RECORDS = {"m050": (-0.5, "iq", "dc_q.txt", "states_q.txt", "pc_q.txt"),
           "p025": (0.25, "xp025", "dc.txt", "states.txt", "pc.txt"),
           "p050": (0.5, "iq", "dc_i.txt", "states_i.txt", "pc_i.txt")}
INPUTS = {name: r[0] for name, r in RECORDS.items()}
COUNT = 256
NICE = 5        # below the sine record, the longest single run of a sign-off


def clocks_of(count: int) -> float:
    """Clocks a dc transient simulates: released at 12.75 clocks, decision count - 1 read at
    count + 12.25, the run ending 0.75 of a clock later (benches/dc.sp: 269 for 256)."""
    return 12.75 + count + 0.25


def write_deck(template: str, run: Path, count: int, params: dict | None = None) -> Path:
    deck = decks.write(ROOT / "benches" / template, run, params)
    if count != COUNT:
        decks.set_stop(deck, clocks_of(count), TCLK)
    return deck


def idd_of(log: str) -> float:
    m = re.search(r"^idd_vdd_ua = (\S+)", log, re.MULTILINE)
    if not m:
        raise RecordError("the run printed no idd_vdd_ua")
    return float(m.group(1))


def main() -> int:
    ap = argparse.ArgumentParser(description="the dc bench (run by signoff)")
    ap.add_argument("count", nargs="?", type=int, default=COUNT, help=f"decisions a record, 16 to {COUNT}")
    ap.add_argument("--jobs", type=int, default=1, help="runs at once, 1 to 8 (signoff: 1)")
    a = ap.parse_args()
    count, jobs = a.count, a.jobs
    if not 16 <= count <= COUNT or not 1 <= jobs <= 8:
        ap.error(f"16 <= COUNT <= {COUNT} and 1 <= N <= 8")
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        runs = [("iq", write_deck("dc_iq.sp", top / "iq", count)),
                ("xp025", write_deck("dc.sp", top / "xp025", count, {"xdc": INPUTS["p025"]}))]
        logs = decks.run_all(runs + write_blocks(top), jobs, nice=NICE)
        figs = {n: decks.figures(logs[n]) for n in logs if n not in dict(runs)}
        params = params_file(top, figs)
        margin = comp_resolution(figs)
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    try:
        bits, traj, wrong = {}, {}, 0
        quiet = read_params(params)
        quiet["noise"] = 0
        quiet = write_params(top / "params_quiet.txt", quiet,
                             title="params.txt with the thermal noise ESTIMATE off (trajectories)")
        for name, (x, folder, record, state, pc) in RECORDS.items():
            bits[name], _, t_rel = decisions(top / folder / record, vdd, count)
            v1, v2 = states(top / folder / state, t_rel, count)
            traj[name] = compare((bits[name], v1, v2), run(quiet, x, count, state=True))
            decided = decided_v2(top / folder / state, top / folder / pc, t_rel, count, vdd)
            wrong += wrong_decisions(bits[name], decided, margin)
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
        print(f"margin_mv = {margin * 1e3:.4f}")
        decks.print_per_clock(logs["xp025"], clocks_of(count))
        decks.print_per_clock(logs["iq"], clocks_of(count), "_iq")
        print(f"t_release_ns = {t_rel * 1e9:.3f}")
        print(f"err_pos_pct = {mean_error_pct(bits['p050'], 0.5, count):.3f}")
        print(f"err_neg_pct = {mean_error_pct(bits['m050'], -0.5, count):.3f}")
        print(f"agree_pct = {100 * max(abs(model[n] - bits[n].mean()) for n in INPUTS):.3f}")
        print(f"idd_ua = {idd_of(logs['xp025']):.3f}")
        print(f"idd_iq_ua = {idd_of(logs['iq']):.3f}")
    except (RecordError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
